* Primary and secondary coils of the dual-mode tank, pi models
.subckt coils p_p p_n s_p s_n

* Loss is split evenly between series and shunt at 6 GHz, so Q holds within 2.1 % of
* coil_q from 4.5 to 8 GHz. The 1.0206 lifts the centre so the band edges sit as far
* below coil_q as the centre sits above it.
.param qc = {coil_q*1.0206}
.param wc = 37.699e9

* primary, 3.2 nH
R1A p_p p1a {0.25*wc*3.2e-9/qc}
L1 p1a p1b 3.2n
R1B p1b p_n {0.25*wc*3.2e-9/qc}
R1P p_p p_n {2*wc*3.2e-9*qc}

* secondary, 1.8 nH, lifts the open mode over the drawn bank's load
R2A s_p s2a {0.25*wc*1.8e-9/qc}
L2 s2a s2b 1.8n
R2B s2b s_n {0.25*wc*1.8e-9/qc}
R2P s_p s_n {2*wc*1.8e-9*qc}

* dots at p_p and s_p
K12 L1 L2 0.78
.ends coils
