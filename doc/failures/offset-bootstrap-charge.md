# Whole-filter offset from bootstrapped virtual-ground switches

The first whole-filter transient at tt read an output offset of 47 mV, with every response row
met. Every switch was then a `lecsa_tg`, including the three that join the shared top plates to
the virtual grounds. Each time such a switch turns on, its bootstrap capacitor's bottom plate is
carried from vss to node `a` and the lifted gate is charged through it, so a few femtocoulombs
leave node `a`. With `a` on a virtual ground this charge is taken from the integrator once a
period. In integrator 1, whose input capacitors total 1 pF, it acts like a 6 mV offset at the
OTA input.

We moved every switch whose nodes stay at vcm (the three virtual-ground switches and the vcm
side of each branch) onto four lifted phase lines made by `lecsa_boost`, which takes its charge
from the vcm reference. These switches are now plain `lecsa_tgc` gates. The signal-side switches
keep their own bootstrap, since their node `a` is an OTA output or `vin`. The offset at tt fell
to 0.38 mV in the last whole sign-off run (0.12 and 0.66 mV at ss_cold and ff_hot), and the
filter lost 90 transistors.
