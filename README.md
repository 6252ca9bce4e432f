# Cisvel

Cisvel is a 24 MHz Pierce crystal-oscillator hard macro for IHP SG13G2, built with
sg13_lv devices on one supply (1.08 to 1.32 V, -40 to 85 C). It starts on the
minimum bank load, where the negative resistance is highest, and an
amplitude-gated loop then raises a thermometer-coded cap_cmim bank on both
crystal nodes, one code every 8 oscillator cycles, up to the static trim code.
The bank then holds, RDY is asserted and the detector is switched off. An
amplitude regulator runs the core at about 200 uA while XI is small and cuts
its current to about 40 uA as XI reaches the regulated amplitude, near 250 mV.

```
 IBIAS --> bias --PB--> regulator --PC--> core (NMOS gm, PMOS source, Rb)
             |                XI o----+------------+----- crystal -----+----o XO
             +--NB--> detector <------+            |                   |
                        | DET                bank XI (63 units)  bank XO (63 units)
                        v                          ^                   ^
 EN, TRIM --> loop logic (/8 slots, code, thermometer) --T[62:0]-------+
                        ^ CLK          | RDY, DETEN
                        +--- squarer <-+------------------------------ XO
```

## 1. Pins

The macro has the pins below.

| Pin       | Direction | Function                                                                            |
|-----------|-----------|-------------------------------------------------------------------------------------|
| VDD, VSS  | supply    | 1.08 to 1.32 V                                                                      |
| XI, XO    | analog    | crystal; each node carries about 4 pF of board parasitic                            |
| IBIAS     | in        | 10 uA sourced into the pin                                                          |
| EN        | in        | high runs; low powers every block down and resets the loop                          |
| TRIM[5:0] | in        | static trim code from production trim (38 gives 24.000 MHz at typical once settled) |
| CLK       | out       | rail-to-rail 24 MHz clock into one standard-cell input                              |
| RDY       | out       | asserted once the bank holds TRIM                                                   |

## 2. Blocks

Each leaf cell is an xschem schematic in `xschem/`, with the reason for each
size beside its device. The levels above are SPICE: `spice/cisvel_analog.spice`
wires the seven cells and `spice/cisvel.spice` adds the loop logic, which is
`rtl/cisvel_loop.sv` run in ngspice's d_cosim (Icarus) behind bridges with a
standard cell's edges and output resistance.

| Cell        | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| cisvel_bias | NMOS diode on IBIAS, 1:1 mirror into a PMOS diode, 200 kohm and 2 pF on PB |
| cisvel_alc  | XI peak-detected through a MIM against a replica offset by a fifth of a junction voltage, two-stage error amplifier steering the I_max reference, PC to the core source |
| cisvel_core | 40/0.3 um NMOS, 40/2 um PMOS source on PC (200 uA at XI = 0), 275 kohm rhigh from XO to XI |
| cisvel_bank | 63 units per node of 0.222 pF with a 4 um NMOS switch, 2.9 pF fixed MIM per node; drawn |
| cisvel_det  | XI coupled by MIM onto the detector's own bias, source-follower peak detector against a replica, PMOS-pair comparator |
| cisvel_sq   | MIM-coupled inverter self-biased through rhigh, two more inverters      |
| cisvel_por  | long PMOS at half a junction voltage against a long NMOS on a VDD divider, hysteresis, RC delay |

The bank is drawn by `layout/cisvel_bank.tcl`, a Magic script that `make`
runs. It places the 126 units in a common-centroid array of 14 by 9 inside a
ring of dummies, with XI and XO units in alternate columns and the two units
of each code point-symmetric about the centre. Each switch sits under its
unit with its own substrate tap. The cell is 392.0 by 209.3 um. The benches
simulate its C-only extraction, with the control lines' couplings moved to
ground and the switch fingers merged (`scripts/reduce_extracted.tcl`), which
runs as fast as the schematic. The layout is shown in
`doc/plots/cisvel_bank_layout.png`, written by `scripts/plot_layout.tcl`.

![Bank layout](doc/plots/cisvel_bank_layout.png)

Production trim is `trim::code` in `trim/cisvel_trim.tcl`. It takes the
frequency measured at the nominal code after RDY and the generated table
`trim/cisvel_trim_table.csv` (`make trim-table`, extracted bank at typical),
and returns TRIM. The table takes each code's frequency at the core gm that
makes the circuit present -Rm to the motional arm, with the large-signal load
of the settled swing added from drive runs at codes 0, 10 and 60.

The start-up model is `model/cisvel_model.sv`, a real-number SystemVerilog
model run in Icarus around the unchanged loop RTL. Its parameters come from
block runs at the same corner (scripts/model_params.tcl). The datasheet,
`doc/datasheet.rst`, gives every figure with its run and its curves.

## 3. Results

The table below gives the figures of the specification's rows. They come from
the CI run of 35c76df: `bash .ci/run` on a clean clone of commit 35c76df,
whose circuits are those of this design. Its trim and trimproc benches
stopped at tt sample 6 on the operating point's log, so the trim rows come
from `signoff sim signoff/cisvel.toml trim trimproc` on the final commit,
whose trim deck starts that search with CLK low. Every bench that holds the analog
top simulates the drawn bank from its extraction and the other cells (bias,
regulator, core, detector, squarer, power-on reset) from their schematics, so
the sign-off labels those rows "met on the schematic". The model rows run the
start-up model on parameters from the same benches.

| Row             | Limit            | Worst figure        | Where             | Source      |
|-----------------|------------------|---------------------|-------------------|-------------|
| rn_min          | at least 400 ohm | 690.7 ohm           | ss_hot            | transistors |
| rn_nom          | at least 60 ohm  | 221.6 ohm           | ss_hot            | transistors |
| startup         | at most 500 us   | 294.0 us            | ss_hot            | model       |
| energy          | at most 100 nJ   | 75.55 nJ            | tt                | model       |
| tau_agree       | at most 15%      | 0.34%               | ss_cold           | model and transistors |
| idd             | at most 230 uA   | 118.5 uA, interpolated | tt             | transistors |
| trim_plus       | at least 50 ppm  | 306.7 ppm           | tt, 20 samples    | transistors |
| trim_minus      | at least 50 ppm  | 89.03 ppm           | tt, 20 samples    | transistors |
| trim_step       | at most 7 ppm    | 5.77 ppm            | tt, 20 samples    | transistors |
| trim_monotonic  | 0 reversals      | 0                   | tt, 20 samples    | transistors |
| trim_proc       | at most 1 ppm    | 0 ppm               | tt, 10 samples    | transistors |
| loop_cycles     | at most 450      | 368.4 cycles        | ss_cold           | transistors |
| loop_rails      | at most 10% VDD  | 0%                  | every corner      | transistors |
| loop_cycles_mc  | at most 450      | 350.0 cycles        | tt, 8 samples     | transistors |
| loop_rails_mc   | at most 10% VDD  | 0%                  | tt, 8 samples     | transistors |
| function_tt     | 0 codes          | 0 codes             | tt                | transistors |
| core_pm         | at least 45 deg  | 89.8 deg            | ss_hot            | transistors |
| squarer_pm      | at least 45 deg  | 63.7 deg            | ss_hot            | transistors |
| core_wake       | at most 20 us    | 3.51 us             | ss_cold           | transistors |
| squarer_wake    | at most 20 us    | 2.94 us             | ss_cold           | transistors |
| logic_bench     | 0 failures       | 0 of 166 checks     | Icarus            | RTL and model |
| logic_reset     | 0 unknown        | 0                   | Icarus            | gate netlist |
| flow_drc        | 0 violations     | 0                   | slow and fast     | routed logic |
| flow_setup      | at least 0 ns    | 24.37 ns            | slow              | routed logic |
| flow_hold       | at least 0 ns    | 0.123 ns            | fast              | routed logic |
| phase_noise     | -135 dBc/Hz (stretch) | -141.8 dBc/Hz  | tt                | estimate from .noise |

Every row of the specification is met. The model's start-up runs from 5 nA of
motional current to the last instant the clock is outside 20 ppm of its
settled frequency with TRIM at 41: 235.9 us at tt, 241.0 us at ss_cold,
294.0 us at ss_hot and 244.1 us at ff_hot. The trim rows take each code's
frequency at the settled gm, where 24.000 MHz lies at code 38 at tt.

Outside CI, `make startlong` starts the whole macro on transistors from 5 nA
at tt and ss_hot and runs on until the clock has stayed inside 20 ppm for
50 us with PC settled. On commit cc9e2f5 it gave start-up at 229.9 us at tt
and 289.9 us at ss_hot, 2.6% and 1.4% under the model bench of the CI run of
35c76df (235.9 and 294.0 us); the runs took 159 and 145 minutes.

The project adds rows of its own, taken from the design reviews and the plan.

| Row                 | Limit              | Worst figure        | Where          | Status |
|---------------------|--------------------|---------------------|----------------|--------|
| reg_amplitude       | 172.5 to 320 mV    | 235.1 to 273.2 mV   | ss_hot, ss_cold | met   |
| reg_amplitude_mc    | 172.5 to 320 mV    | 247.2 to 253.7 mV   | tt, 8 samples  | met    |
| steady_amplitude    | at least 197 mV    | 230.3 mV            | ss_hot         | met    |
| steady_amplitude_mc | at least 197 mV    | 243.2 mV            | tt, 8 samples  | met    |
| regulator_wake      | at most 20 us      | 3.82 us             | ss_cold        | met    |
| alc_pm              | at least 45 deg    | 68.6 deg            | ss_cold        | met    |
| clock_settle        | at most 40 us      | 66.72 us            | tt, long run   | missed |
| model_startup       | at most 250 us     | 294.0 us            | ss_hot         | missed |
| model_energy        | at most 60 nJ      | 75.55 nJ            | tt             | missed |
| model_fold          | -5 to 5%           | +2.24%              | ff_hot         | met    |
| sleep_current       | at most 1 uA       | 0.453 uA, analog top only | ff_hot   | met    |
| det_trip            | 102 to 138 mV      | 116.1 to 124.3 mV   | ss_hot, ss_cold | met    |
| macro_trip          | 102 to 138 mV      | 106.6 to 113.7 mV   | ss_hot, ff_hot | met    |
| macro_trip_mc       | 102 to 138 mV      | 109.3 to 133.0 mV   | tt, 8 samples  | met    |
| trim_minus_corners  | at least 50 ppm    | 65.26 ppm           | ff_hot         | met    |
| trim_step_corners   | at most 7 ppm      | 6.33 ppm            | ss_hot         | met    |
| trim_proc_corners   | at most 1 ppm      | 0.268 ppm           | ff_hot         | met    |
| trim_rule           | at most 2 ppm      | 0.0130 ppm          | tt             | met    |
| kick_plate          | at least -0.6 V    | -0.502 V            | ss_cold        | met    |
| kick_junction       | at most 10 nA      | 0.603 nA            | ss_hot         | met    |
| restart_code        | 0 codes            | 0                   | tt             | met    |
| restart_error       | 0 codes            | 0                   | tt             | met    |
| squarer_swing       | at most 10% VDD    | 0% at 34 mV         | every corner   | met    |
| por_trip            | 0.8 to 1.0 V       | 0.880 to 0.908 V    | ff_hot, ss_hot | met    |
| por_hold            | at most 1.05 V     | 0.787 V             | ss_cold        | met    |
| por_static          | at most 1 uA       | 0.275 uA            | ff_hot         | met    |
| bank_step           | 185 to 238.5 fF    | 194.0 to 237.9 fF   | ff_hot, ss_hot | met    |
| bank_off            | at most 10 fF      | 7.19 fF             | ss_hot         | met    |

The regulator rows judge transistors with the extracted bank, except
regulator_wake, which is the analog top from EN with XI still. The model rows
are the model's. The last two rows are those of `signoff/cisvel_bank.toml`,
the bank alone on its extraction, from the earlier CI run of commit a444623,
which ended SIGNOFF PASS. The bank has not changed since. That configuration
also passed DRC (no error in the kit's deck), LVS (a unique match) and its
planted layout fault, which LVS caught.

Three of the project's rows are missed and stand in `signoff/pending` with
their reasons. The clock enters 20 ppm of its final frequency 66.72 us after
RDY at tt, against 40 us, because XI grows from the trip to the regulated
amplitude at I_max before the current is cut. The model's start-up at ss_hot
(294.0 us against 250 us) is long because the regulation is soft there and
the clock stays over 20 ppm high at I_max until XI has nearly reached the
regulated amplitude. The start-up energy at tt (75.55 nJ against 60 nJ) is
high because the core draws I_max, about 216 uA, for some 200 us. The locked
rows startup (500 us) and energy (100 nJ) hold, and the design was not
changed for these three.

The fault stage of the CI run of 35c76df caught all three planted faults of
`signoff/cisvel.toml`; their figures come from the runs named below. None of
them moves a figure of the model, as the specification asks of one circuit
fault; that stands on the pending list (fault_model_figure) with the two
faults tried for it. The regulator's I_max mirror drawn as one
1 um finger instead of four (bias_mirror_ratio) drops I_max to about a
quarter, and rn_min then read 330.95 ohm at ss_hot, 466.35 ohm at the best
corner, against at least 400 ohm (`signoff sim signoff/cisvel.toml rn` on a
patched copy of commit 90ad622, schematic). The detector's offset unit RU3
drawn at half its length (det_offset_short) drops the trip to 80.5 to
83.6 mV, outside det_trip at every corner (scratch det runs with the patch,
schematic). In the CI run of a444623 a 7-cycle prescaler slot failed
logic_bench.

The loop rows count oscillator cycles as the time from EN to the nominal code
over the median clock period. The macro's own trip, which the loop bench finds
before each run, is held to the same window as det_trip. The sleep figure
leaves out the loop logic, whose leakage as kit cells is 2.28 uA at ff_hot
(sleep_logic, pending). The phase-noise figure is an estimate from .noise at
the lowest regulated amplitude that reg_amplitude admits (172.5 mV), not a
periodic noise analysis.

The pending list also holds the logic's sleep leakage (sleep_logic), a part
not built: the sleep figure leaves the logic out. The shared trip deck starts
its arm at full amplitude, so macro_trip reads XI's amplitude in the first
cycles (106.6 to 113.7 mV) rather than the detector's threshold (119.1 to
128.3 mV with a drive grown over 12 us, scratch runs); both lie inside the
row's window, so this stays a written limit of the bench, not a pending item. The detector's trip at the crossing of slow transistors with
fast passives (94.4 mV) is mended: its offset is now a thirteenth of a
junction voltage from a string of like rhigh units, and the det bench trips at
116.9 to 127.7 mV at eight crossings (crossing run of the det bench,
schematic).

The squarer's output stage is a Schmitt trigger. With a plain inverter there,
two of the loop bench's eight samples gave a clock runt (32.87% and 19.79% of
VDD, against 10%) while the core woke under a ringing crystal and stepped
XO's mean past the squarer's slow self-bias. The Schmitt stage can rest in
either state, so the trim deck starts its operating point with CLK low
(note on the clock runt while the core wakes).

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`.

`signoff/cisvel.limits.toml` is a copy of the locked limits and is never edited
here. `signoff/cisvel.toml` adds the cells, benches and the project's own rows.
`signoff/cisvel_bank.toml` judges the drawn bank alone (DRC, LVS, extraction,
its own rows and the planted layout fault) with its own copy of the corners.

## 5. Commands

Run the typical start from EN to RDY on transistors and print its result:

    make start

Build everything and pass the tests (the unit tests of the Tcl measurements,
the trim procedure and the loop RTL, then `signoff run` on every configuration
in `signoff/`):

    make test

Regenerate the trim table from the extracted bank at typical (about eight
minutes, two ngspice at once):

    make trim-table

Run the model alone from the committed typical parameters, and the long
transistor runs that CI does not make (the clock settling after RDY at tt and
ss_hot, about two hours each, the start bench run on 100 us past RDY at tt
for clock_settle, about 90 minutes, the whole macro from 5 nA at tt, and the
trim rule against settled transients at codes 33 and 50 at tt, about nine
minutes):

    make model-record
    make settle startsettle startlong trimmid

Redraw the datasheet's curves from the run folders of a sign-off run, and
those of the long transistor starts from their run folders:

    make plots-signoff
    make plots-startlong

## 6. Bench run times

The table below gives the wall time of one run of each bench in the CI run
of b6c47be on this machine (`bash .ci/run` on a clean clone, nothing else
running), taken from the times of each run folder's files.

| Bench    | Runs                         | Wall time of one run |
|----------|------------------------------|----------------------|
| trimrule | tt, two ngspice at once      | 2752 s               |
| start    | tt, to RDY                   | 870 s                |
| model    | 4 corners                    | 766 to 858 s         |
| current  | tt                           | 806 s                |
| steady   | 4 corners and 8 samples      | 689 to 738 s         |
| kick     | tt, ss_cold, ss_hot          | 671 to 706 s         |
| loop     | 4 corners and 8 samples      | 463 to 672 s         |
| alcloop  | 4 corners                    | 307 to 455 s         |
| agree    | 4 corners                    | 409 to 447 s         |
| flow     | once, slow and fast corners  | 395 s                |
| restart  | tt                           | 384 s                |
| trim     | 4 corners and 20 samples     | 73 to 352 s          |
| trimproc | 4 corners and 10 samples     | 71 to 308 s          |
| det      | 4 corners                    | 126 to 136 s         |
| sq       | 4 corners                    | 100 to 110 s         |
| wake     | 4 corners                    | 74 to 97 s           |
| por      | 4 corners                    | 33 to 34 s           |
| logic, stab, rn, sleep, noise | once or 4 corners, noise at tt | 2 to 8 s |

The spec stage of `signoff/cisvel.toml` took 4,581 s, its fault stage 216 s,
and the whole of `.ci/run` 80.7 minutes. The sign-off queues its runs in the
order of the rows, the locked ones first. The trimrule bench, the longest
run, leads the project's rows, began 30 minutes in and ended the spec stage.

The CI run of 124538f on this machine took about 136 minutes (spec stage
7,762 s). Every run took about 2.3 times as long as in the CI run of eca3239
on the machine of that day, and its start bench, queued after 63 shorter
runs, ran 5,485 s, 84% of it the 100 us past RDY that only clock_settle
reads. Three changes brought the time down without shortening any measured
span:

* The start bench in CI ends at RDY, which is all that function_tt reads.
  The run on 100 us past RDY for clock_settle, a row still missed and on the
  pending list, is `make startsettle` in the long configuration.
* The trip deck that the loop, start and model benches share ends at DET's
  first rise, since the trip is read from the cycle before it (13 to 18 s a
  run instead of about 190 s).
* The project's rows of the longest benches (trimrule, steady, kick) lead
  the project's rows, so their runs are queued first after the locked ones.

Every time-out is doubled (`patience = 2`), and the model, trimrule and agree
benches have twice their earlier time-outs, because in the run of 124538f
they came within 15% of them. The 30-minute aim is not met.
