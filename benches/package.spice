* package: the DRAIN pad and the bond wires of the assumed package, between the macro's
* pins on the die and the board. The board's ground is node 0.
.subckt package DRAIN VDD VSS DRAIN_BOARD VDD_BOARD

* DRAIN PAD
* sky130_ef_io__analog_noesd_pad, no diodes to a supply; the kit netlists it as a metal
* resistor only, so its 0.47 pF to the substrate and the pad frame's buses is estimated
* from its metal (layout/pad_capacitance.py)
CPAD DRAIN VSS 0.47p

* BONDS
* Series resistance of a 25 um gold wire at 915 MHz: skin depth 2.6 um, about 0.12 ohm a
* millimetre, and a millimetre of wire is about 1 nH.

LDR DRAIN_BOARD DRAIN_WIRE 1n
RDR DRAIN_WIRE DRAIN 0.12

* VDD, behind pa_core's driver decoupling
LVD VDD_BOARD VDD_WIRE 1n
RVD VDD_WIRE VDD 0.12

* VSS down-bonds, 0.3 nH in all
LVS VSS VSS_WIRE 0.3n
RVS VSS_WIRE 0 0.04
.ends package
