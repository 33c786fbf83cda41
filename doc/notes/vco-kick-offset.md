# Oscillator bench kick offset the varactor bias

## Seen
With the tank started by an `.ic` of 0.9 V across the primary, `benches/osc.sp` (tt, low mode, code 0, vtune 0.9) read 5.387 GHz over 1 to 3.6 ns, while the same run carried on to 30 ns settled at 5.458 GHz. The 1.3 % error is more than two band steps. The varactor gates averaged 0.68 V instead of their 1.0 V rest level, and the open bank switches sat 0.3 V above theirs.

## Cause
The `.ic` puts the primary at the top of its swing at the operating point, where every AC-coupled node is still at its rest level. Once released, those nodes swing about a level that is offset by their own swing, and they only return through their bias resistors (42k and 52k against about 0.2 pF, so 8 to 10 ns).

## Fix
The bench now starts from the operating point and kicks the tank with a 60 ps current pulse, so every coupled node starts at its rest level. The frequency is then within 0.05 % of its 30 ns value from 3 ns on, and the measurement window starts at 3 ns. The first bank drain pull-ups, bare NMOS devices to the rest level, also rectified the swing and held the drains 0.3 V high. They now reach the rest level through 52k of rppd ahead of the enable device.
