# 14. Production trim

## 1. Rule

A part is trimmed from one frequency, measured with the bank at the nominal
code (TRIM 41) after RDY, when the detector is off and the oscillator has
settled. The frequency of a code is therefore taken at the settled condition,
where the core's gm has fallen until the circuit presents exactly -Rm
(20 ohm) to the motional arm, and not at the small-signal gm.

The rule is computed from AC runs of the analog top with DETEN low. A
bench-only transconductance in parallel with the core (`gcancel` in
`benches/trimproc_ac.spice`) takes back a part g of the core's gm. Its
control is XI less a copy of XI held by a 1 s RC, so it carries no current at
the operating point. The network is linear in g, so the impedance that the
arm sees is Z = (a + b g) / (1 + c g) at each frequency, and three runs at
g = 0, 0.6 mS and 1.2 mS give a, b and c. The settled point is the frequency
where g = -(a + Zarm) / (b + c Zarm) is real, with Zarm = Rm + j(w Lm - 1/(w Cm)).
Thirteen points from 23.99 to 24.02 MHz are enough: a sweep of four points
gives the same frequency to the millihertz. A crystal whose series resonance
is moved by an offset keeps Cm and scales Lm, so one set of runs serves every
crystal.

The AC solve holds the core at one small-signal gm and cannot represent its
large signal, and settled transients read the low codes up to 56 ppm below
it. Each code's frequency is therefore moved by the load that the large
signal adds. That load is measured by drive runs of the analog top at codes
0, 10 and 60 and taken on straight lines in code between them (section 1 of
the note on trim rule attempts). The table carries these anchors as
large_code_N and large_f_N.

At tt with the extracted bank the rule puts the nominal code 26.9 ppm under
24.000 MHz, code 34 nearest to it and code 0 at +226.2 ppm (`make trim-table`).
The AC solve alone had put the nominal code 13.5 ppm under 24.000 MHz and
code 0 at +307.0 ppm, and on the schematic bank without wire loads 6.9 ppm
under and +337.6 ppm.

## 2. Procedure

The procedure is `trim::code` in `trim/cisvel_trim.tcl`. It reads the
committed table `trim/cisvel_trim_table.csv`, which holds the settled
frequency of every code at tt with the crystal's nominal values, and returns
TRIM from the frequency measured at the nominal code.

Each code's frequency gives its load through f = fs sqrt(1 + Cm/Ceff). The
board's share of Ceff (Cp plus the two 4 pF node capacitors in series,
3.5 pF) is fixed, and the on-chip share is taken to scale by a factor k
with the MIM corner. One measurement fixes one combination of k and the
crystal's offset. The procedure takes k at the middle of the range that keeps
the crystal within its tolerance, which halves the worst error in the
table's slope. It then predicts every code's frequency and returns the code
nearest 24.000 MHz. A target beyond either end of the predicted range by
more than half an end step is an error. The assumptions are listed below.

| Parameter          | Value     | Source                                  |
|--------------------|-----------|-----------------------------------------|
| crystal tolerance  | +-30 ppm  | crystal offsets of the trimproc bench   |
| MIM spread of k    | +-10%     | cap wcs and bcs corners                 |
| board load         | 3.5 pF    | `benches/board.spice`                   |
| nominal code       | 41        | `benches/board.spice`                   |

On the pulling model of the test table (`tests/trim.test.tcl`, test
trim-slope), with caps 10% low and crystals at +7, +24 and +28 ppm, a plain
shift of the table picks one code above the best one and the scaled rule
picks the best code.

## 3. Results

The trimproc bench draws each sample's crystal offset from its seed, finds
the per-code frequencies of that sample by the rule, trims from the nominal
code alone and prints the chosen code's error less the best code's
(excess_ppm). At a corner without a seed it trims crystals at -30, 0 and
+30 ppm and prints the worst. Each sample's frequencies come from its own AC
solve with the table's large-signal load added, which is taken at tt,
because drive runs at every sample would take about eight minutes each. The
figures below come from the extracted bank with the table made from it, run
by `signoff sim signoff/cisvel.toml trimproc --samples 0` at each corner.

| Run      | Crystal offsets (ppm) | Codes chosen = best | Worst excess | Wall time |
|----------|-----------------------|---------------------|--------------|-----------|
| tt       | -30, 0, +30           | 27, 34, 42          | 0 ppm        | 83 s      |
| ss_cold  | -30, 0, +30           | 23, 29, 36          | 0 ppm        | 93 s      |

With the AC rule alone and its own table, the same bench had given 0 ppm at
samples 1 to 10 at tt and at ss_hot and ff_hot, on the extracted bank and on
the schematic bank. Those runs have not been repeated with the large-signal
load.

These figures judge the procedure against the rule. The rule meets settled
transients of 300 cycles within 0.5 ppm at codes 10, 41 and 60, and the
oscillator settles a further 2.4 ppm higher at code 10 and about 0.5 ppm at
code 60 (sections 2 and 3 of the note on trim rule attempts).

## 4. Regenerating the table

The table is generated by `make trim-table`, which runs the trimtable
command bench through `signoff sim` at tt and writes the table with the
netlist that signoff reported. It takes about 8 minutes on the extracted
bank, for 64 codes of AC runs and six drive runs two at a time. The committed table was made after the bank's layout key was added to
signoff/cisvel.toml, so it comes from the extracted bank, and the same
command remakes it whenever the bank changes.
