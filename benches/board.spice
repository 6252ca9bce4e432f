* ---------------------------------------------------------------------------
* board.spice  --  crystal, board parasitics and bench reference current
* ---------------------------------------------------------------------------

* nominal bank code (CL 8 pF), the trim code of the benches
.param nom=41

* crystal shunt capacitance and 4 pF of pad and board on each node
.subckt board XI XO VSS
cp   XI XO 1.5p
cbxi XI VSS 4p
cbxo XO VSS 4p
.ends board

* 10 uA sourced into IBIAS from a reference with 10 Mohm of output resistance
.subckt reference IBIAS VSS
iref VSS IBIAS dc 10u
rref IBIAS VSS 10meg
.ends reference

* Motional arm. The current source sets the inductor current at the operating
* point and is gone after 1 ns, so the arm starts with a motional current
* ipre at its peak while every other node starts at its operating point.
.subckt xtal_arm XI XO ipre=0
lm XI m1 5.791m
cm m1 m2 7.6f
rm m2 XO 20
ipreset m1 XI pwl(0 {ipre} 1n 0)
.ends xtal_arm

* logic-level input: a standard cell's swing and output resistance
.subckt drive OUT VSS level=0
vdrive d VSS {level}
rdrive d OUT 2k
.ends drive

* EN: a step from v0 to vdd at tstep, low again from tlow to thigh
.subckt enable OUT VSS tstep=100n v0=0 tlow=1 thigh=2
ven d VSS pwl(0 {v0} {tstep} {v0} {tstep+100p} {vdd} {tlow} {vdd} {tlow+100p} 0 {thigh} 0 {thigh+100p} {vdd})
rstep d OUT 2k
.ends enable

* logic-level step from v0 to v1 at tstep, a standard cell's edge and output resistance
.subckt step OUT VSS tstep=100n v0=0 v1={vdd}
vstep d VSS pwl(0 {v0} {tstep} {v0} {tstep+100p} {v1})
rstep d OUT 2k
.ends step
