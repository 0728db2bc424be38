* network: off-chip choke, series resonator and L-match to the 50 ohm load
* Finite-choke class-E set at about 80 ohm: K_L = 1.0, shunt capacitance from
* the cascode drain, pad and the MIM trim in pa_core, loaded Q of the resonator 2,
* then a low-pass L-match (Q 0.77) from 80 ohm down to the 50 ohm load.
* Inductors Q 25 and board capacitors Q 100, both at 915 MHz.
.subckt network DRAIN OUT SUPPLY VSS

* CHOKE
* 13.9 nH; its RF loss as a parallel resistance, since the choke carries the DC
LRFC SUPPLY DRAIN 13.9n
RRFC SUPPLY DRAIN 2000

* SERIES RESONATOR
L0 DRAIN N1 27.8n
RL0 N1 N2 6.4
C0 N2 N3 1.087p
RC0 N3 N4 1.6

* L-MATCH
CM N4 N5 1.684p
RCM N5 VSS 1.03
LM N4 N6 6.74n
RLM N6 OUT 1.55
.ends network
