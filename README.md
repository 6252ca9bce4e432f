# Cisvel

Cisvel is a 24 MHz Pierce crystal-oscillator hard macro for IHP SG13G2, built with
sg13_lv devices on one supply (1.08 to 1.32 V, -40 to 85 C). It starts on the
minimum bank load, where the negative resistance is highest, and an
amplitude-gated loop then raises a thermometer-coded cap_cmim bank on both
crystal nodes, one code every 8 oscillator cycles, up to the static trim code.
The bank then holds, RDY is asserted and the detector is switched off.

```
 IBIAS --> bias --PB--> core (NMOS gm, PMOS source, Rb from XO to XI)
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

| Pin       | Direction | Function                                                       |
|-----------|-----------|----------------------------------------------------------------|
| VDD, VSS  | supply    | 1.08 to 1.32 V                                                 |
| XI, XO    | analog    | crystal; each node carries about 4 pF of board parasitic       |
| IBIAS     | in        | 10 uA sourced into the pin                                     |
| EN        | in        | high runs; low powers every block down and resets the loop     |
| TRIM[5:0] | in        | static trim code; 41 gives 24.000 MHz at typical               |
| CLK       | out       | rail-to-rail 24 MHz clock into one standard-cell input         |
| RDY       | out       | asserted once the bank holds TRIM                              |

## 2. Blocks

Each leaf cell is an xschem schematic in `xschem/`, with the reason for each
size beside its device. The levels above are SPICE: `spice/cisvel_analog.spice`
wires the six cells and `spice/cisvel.spice` adds the loop logic, which is
`rtl/cisvel_loop.sv` run in ngspice's d_cosim (Icarus) behind bridges with a
standard cell's edges and output resistance.

| Cell        | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| cisvel_bias | NMOS diode on IBIAS, 1:1 mirror into a PMOS diode, 200 kohm and 2 pF on PB |
| cisvel_core | 40/0.3 um NMOS at 100 uA, 40/2 um PMOS source, 275 kohm rhigh from XO to XI |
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
makes the circuit present -Rm to the motional arm.

## 3. Results

The table below gives the figures of the specification's rows. They come from
`bash .ci/run` on a clean clone of commit 86b8cee, which ended SIGNOFF OPEN for
`signoff/cisvel.toml` and SIGNOFF PASS for `signoff/cisvel_bank.toml`. Every
bench simulates the drawn bank from its extraction and the other cells from
their schematics, so a row whose figure depends on the bank (rn, trim, loop,
kick) is on the extracted bank.

| Row             | Limit            | Worst figure        | Where             | Status      |
|-----------------|------------------|---------------------|-------------------|-------------|
| rn_min          | at least 400 ohm | 474.4 ohm           | ss_hot            | met         |
| rn_nom          | at least 60 ohm  | 139.2 ohm           | ss_hot            | met         |
| trim_plus       | at least 50 ppm  | 415.7 ppm           | tt, 20 samples    | met         |
| trim_minus      | at least 50 ppm  | 82.0 ppm            | tt, 20 samples    | met         |
| trim_step       | at most 7 ppm    | 6.18 ppm            | tt, 20 samples    | met         |
| trim_monotonic  | 0 reversals      | 0                   | tt, 20 samples    | met         |
| trim_proc       | at most 1 ppm    | 0 ppm, by the settled-gm rule | tt, 10 samples | met  |
| loop_cycles     | at most 450      | 358.5 cycles        | ss_cold           | met         |
| loop_rails      | at most 10% VDD  | 0%                  | every corner      | met         |
| loop_cycles_mc  | at most 450      | 349.2 cycles        | tt, 8 samples     | met         |
| loop_rails_mc   | at most 10% VDD  | 0%                  | tt, 8 samples     | met         |
| function_tt     | 0 codes          | 0                   | tt                | met         |
| core_pm         | at least 45 deg  | 88.2 deg            | tt                | met         |
| squarer_pm      | at least 45 deg  | 63.1 deg            | ss_hot            | met         |
| core_wake       | at most 20 us    | 3.24 us             | ss_cold           | met         |
| squarer_wake    | at most 20 us    | 2.32 us             | ss_cold           | met         |
| phase_noise     | -135 dBc/Hz (stretch) | -162.5 dBc/Hz, estimate from .noise | tt | met   |
| idd             | at most 230 uA   | 123.7 uA            | tt                | met         |
| startup, energy, tau_agree | | model and agree benches not built | | pending |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | | logic bench and flow not built | | pending |

trim_proc is met in the terms of the settled-gm rule, from which both the
table and the bench's per-code frequencies are taken. Settled transients do
not follow that rule (project row trim_rule below), so a trim of a real part
would miss by more.

The project adds rows of its own, taken from the design review and the plan.

| Row                | Limit              | Worst figure | Where   | Status |
|--------------------|--------------------|--------------|---------|--------|
| sleep_current      | at most 1 uA       | 0.346 uA, analog top only | ff_hot | met |
| det_trip           | 102 to 138 mV      | 111.8 to 127.9 mV | ff_hot, ss_hot | met |
| macro_trip         | 102 to 138 mV      | 105.2 to 131.0 mV | ff_hot, ss_hot | met |
| macro_trip_mc      | 102 to 138 mV      | 104.9 to 123.7 mV | tt, 8 samples | met |
| trim_minus_corners | at least 50 ppm    | 62.0 ppm     | ff_hot  | met    |
| trim_step_corners  | at most 7 ppm      | 6.92 ppm     | ss_cold | met    |
| trim_proc_corners  | at most 1 ppm      | 0 ppm, by the settled-gm rule | every corner | met |
| trim_rule          | at most 2 ppm      | 51.3 ppm     | tt      | pending |
| kick_plate         | at least -0.6 V    | -0.512 V     | ss_cold | met    |
| kick_junction      | at most 10 nA      | 0.82 nA      | ss_hot  | met    |
| restart_code       | 0 codes            | 0            | tt      | met    |
| restart_error      | 0 codes            | 0            | tt      | met    |
| steady_amplitude   | at least 197 mV    | 306 mV       | ss_cold | met    |
| squarer_swing      | at most 10% VDD    | 0% at 34 mV  | every corner | met |
| por_trip           | 0.8 to 1.0 V       | 0.880 to 0.908 V | ff_hot, ss_hot | met |
| por_hold           | at most 1.05 V     | 0.787 V      | ss_cold | met    |
| por_static         | at most 1 uA       | 0.275 uA     | ff_hot  | met    |
| bank_step          | 185 to 238.5 fF    | 194.0 to 237.9 fF | ff_hot, ss_hot | met |
| bank_off           | at most 10 fF      | 7.19 fF      | ss_hot  | met    |

The last two rows are those of `signoff/cisvel_bank.toml`, the bank alone on its
extraction, from the same CI run. That configuration also passed DRC (no error
in the kit's deck), LVS (a unique match) and its planted layout fault, which
LVS caught.

The loop rows count oscillator cycles as the time from EN to the nominal code
over the median clock period (342.0 at tt, against 338 clock edges). The
macro's own trip, which the loop bench finds before each run, is held to the
same window as det_trip. A third of its lowest sampled value (104.9 mV) is
above the 34 mV at which squarer_swing is shown, and its highest (123.7 mV)
is 40% of the lowest steady amplitude. The kick rows run at tt, ss_cold
and ss_hot (doc/notes). The sleep figure leaves out the loop logic, whose
leakage as kit cells read 2.96 uA at ff_hot in an earlier run (sleep_logic,
pending). The supply current adds two runs: the analog top oscillating at the
nominal code with DETEN low, and the logic as kit cells idle after RDY. The
phase-noise figure is an estimate from .noise (the series noise of the circuit
through the arm, plus XO's own noise as a floor), not a periodic noise
analysis.

Rows that are not met or not built yet are listed in `signoff/pending` with
their reasons. Besides the rows above, it holds the detector's trip at the
crossing of slow transistors with fast passives (94.4 mV, doc/notes), the
planted circuit and logic faults, and the datasheet, which is not written yet.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`.

`signoff/cisvel.limits.toml` is a copy of the locked limits and is never edited
here. `signoff/cisvel.toml` adds the cells, benches and the project's own rows.
`signoff/cisvel_bank.toml` judges the drawn bank alone (DRC, LVS, extraction,
its own rows and the planted layout fault) with its own copy of the corners.

## 5. Commands

Run the typical start-up from EN on transistors and print its result:

    make start

Build everything and pass the tests (the unit tests of the Tcl measurements,
the trim procedure and the loop RTL, then `signoff run` on every configuration
in `signoff/`):

    make test

Regenerate the trim table from the extracted bank at typical (about three
minutes):

    make trim-table

## 6. Bench run times

The table below gives the wall time of one run of each bench.

| Bench    | Runs                         | Wall time of one run |
|----------|------------------------------|----------------------|
| start    | tt                           | 521 s                |
| trimrule | tt                           | 482 s                |
| current  | tt                           | 348 s                |
| loop     | 4 corners and 8 samples      | 280 to 297 s         |
| kick     | tt, ss_cold, ss_hot          | 252 to 254 s         |
| steady   | 4 corners                    | 172 to 180 s         |
| restart  | tt                           | 126 s                |
| trimproc | 4 corners and 10 samples     | 63 to 95 s           |
| det      | 4 corners                    | 67 to 81 s           |
| sq       | 4 corners                    | 44 to 52 s           |
| trim     | 4 corners and 20 samples     | 40 to 46 s           |
| wake     | 4 corners                    | 32 to 39 s           |
| por      | 4 corners                    | 20 to 22 s           |
| stab, rn, sleep, noise | 4 corners, noise at tt | 2 to 4 s  |

These times are from the same run, with eight runs sharing the eight cores.
The `signoff run` stage of `signoff/cisvel.toml` took 1,278 s, that of
`signoff/cisvel_bank.toml` 14 s, and the whole of `.ci/run` 21.5 minutes.
