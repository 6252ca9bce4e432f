* ---------------------------------------------------------------------------
* trip.spice  --  detector trip of the analog top at code 0
* ---------------------------------------------------------------------------

.include benches/ac_fixture.spice

* 24 MHz current between XO and XI whose amplitude grows from 100 to 160 mV
* of XI over tramp (10 mV/us), standing in for the motional arm
.param idrive=0 tramp=6u
bdrive xo xi i = {idrive} * (0.625 + 0.375 * time / tramp) * sin(2 * 3.14159265 * 24e6 * time)

.control
* detector trip at code 0 (24 MHz is point 100)
alterparam code=0
reset
ac lin 301 23.99e6 24.02e6
let idrive = 0.16 / mag(v(xi)[100])
alterparam idrive=$&idrive
reset
* the trip is read from the cycle before DET first rises, so the run ends there
save v(xi) v(det)
let half = vdd / 2
stop when v(det) > $&half
tran 0.4n 6u 0 0.4n
wrdata trip_wave v(xi) v(det)
.endc
