* network: the board between the DRAIN bond and the 50 ohm load, from orderable parts
* E12 inductors with Q 25 and board capacitors in 0.1 pF steps with Q 100, both at 915 MHz,
* each loss as a series resistance but the choke's, whose RF loss is a parallel one since
* it carries the DC. About 53 + j7 ohm at DRAIN at 915 MHz.
.subckt network DRAIN OUT SUPPLY VSS

* CHOKE
* 18 nH: a smaller choke lifts the drain-gate peak (12 nH, 0.6 V more at ff_hot)
LRFC SUPPLY DRAIN 18n
RRFC SUPPLY DRAIN 2590

* SERIES RESONATOR
* Low Q (86 ohm of 15 nH), so part tolerances barely move its excess reactance; the
* harmonic rejection it gives up sits in the filter.
L0 DRAIN N1 15n
RL0 N1 N2 3.45
C0 N2 N3 5.8p
RC0 N3 N4 0.30

* HARMONIC FILTER
* shunt C, then two parallel tanks in series, notches at 2f0 (4.7 nH, 1.6 pF) and
* 3f0 (2.2 nH, 1.5 pF); at 915 MHz the tanks are small inductors that, with CF1,
* bring the 50 ohm load up to the drain's level
CF1 N4 N5 3.4p
RCF1 N5 VSS 0.51
LF2 N4 N6 2.2n
RLF2 N6 N7 0.51
CF2 N4 N8 1.5p
RCF2 N8 N7 1.16
LF3 N7 N9 4.7n
RLF3 N9 OUT 1.08
CF3 N7 N10 1.6p
RCF3 N10 OUT 1.09
.ends network
