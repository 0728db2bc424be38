* network: off-chip choke, series resonator and L-match to the 50 ohm load
* Finite-choke class-E set at about 100 ohm: K_L = 1.0, shunt capacitance from
* the cascode drain, pad and the MIM trim in pa_core, loaded Q of the resonator 2,
* then a low-pass L-match (Q 1.0) from 100 ohm down to the 50 ohm load.
* Inductors Q 25 and board capacitors Q 100, both at 915 MHz.
.subckt network DRAIN OUT SUPPLY VSS

* CHOKE
* 17.4 nH; its RF loss as a parallel resistance, since the choke carries the DC
LRFC SUPPLY DRAIN 17.4n
RRFC SUPPLY DRAIN 2500

* SERIES RESONATOR
L0 DRAIN N1 34.8n
RL0 N1 N2 8.0
C0 N2 N3 0.870p
RC0 N3 N4 2.0

* L-MATCH
CM N4 N5 1.74p
RCM N5 VSS 1.0
LM N4 N6 8.70n
RLM N6 OUT 2.0
.ends network
