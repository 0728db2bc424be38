* network: off-chip choke, series resonator and L-match to the 50 ohm load
* Finite-choke class-E set at about 70 ohm: K_L = 1.14, shunt capacitance from
* the cascode drain, its extracted wiring and the MIM trim in pa_core, loaded Q of
* the resonator 2.3 with 10 ohm of excess reactance, then a low-pass L-match
* (Q 0.63) from 70 ohm down to the 50 ohm load.
* Inductors Q 25 and board capacitors Q 100, both at 915 MHz.
.subckt network DRAIN OUT SUPPLY VSS

* CHOKE
* 13.9 nH; its RF loss as a parallel resistance, since the choke carries the DC
LRFC SUPPLY DRAIN 13.9n
RRFC SUPPLY DRAIN 2000

* SERIES RESONATOR
* 1.7 nH above resonance with C0 brings the drain toward zero volts at switch turn-on;
* 2.7 nH flattened the top codes at ss_cold to a 0.0998 dB rise
L0 DRAIN N1 29.5n
RL0 N1 N2 6.8
C0 N2 N3 1.087p
RC0 N3 N4 1.6

* L-MATCH
CM N4 N5 1.571p
RCM N5 VSS 1.11
LM N4 N6 5.50n
RLM N6 OUT 1.26
.ends network
