# Bootstrapped switch: lift gate left floating

The first bootstrapped switch pulled the gate `z` of the lift PMOS `xmt` down through one NMOS gated by `on`, with its source on the bottom plate. That NMOS stops conducting once the bottom plate rises towards `vdd` minus its threshold, and `z` is then coupled up with `top` through the gate overlap of `xmt`. At ss, -40 C and 1.62 V only 0.84 V was left between `top` and `z` late in the on phase, so `xmt` was nearly off. The on-resistance still passed, but the switch gate held its level only by its own charge, which junction leakage at 125 C would erode over a 500 ns phase.

We added a second pull-down of `z` to the bottom plate, gated by the lifted gate `g` itself. It conducts with the full bootstrapped drive for the whole phase, so `z` follows the bottom plate and `xmt` sees exactly the stored voltage across its oxide. The cost is one minimum transistor per switch.
