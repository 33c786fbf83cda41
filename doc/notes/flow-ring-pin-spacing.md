# A pin beside the power ring held up detailed routing of pll_ctrl

## Seen
In the first run of `flow/run.sh` (stock flow, ihp-sg13g2, CORE_MARGIN 17.5) the detailed router was down
to one violation from its fifth iteration on, a Metal3 spacing between `fb_i` and VDD at x 1.06 to 1.36 um,
y 249.2 um, on the die's left edge. It kept that one violation through the stubborn-tile iterations and
cleared it only near the twentieth, so the detailed route step took 1033 s of the run's 23 minutes.

## Cause
The platform's grid puts its TopMetal1 and TopMetal2 ring 4.5 um outside the core, and where the Metal1
rails meet the ring it stacks vias with Metal2 to Metal5 pads. With the stock margin of 17.5 um the ring's
outer edge sits about 1.3 um from the die's edge. The pin placer puts the Metal3 pins on that edge, and
`fb_i` landed on a rail's row, so its pin met the VDD stack's Metal3 pad about 0.3 um away. The router cannot
move either shape.

## Fix
CORE_MARGIN is 20 um in `flow/config.mk`, which moves the ring 2.5 um further in from the pins. In the
next run with the same utilisation and density, the router reached zero violations at its fifth iteration,
and the detailed route step took 853 s against 1033 s before.
