# 24. Trim rule attempts

## 1. Rule

The trim table gives each code the frequency of the oscillator at its
settled amplitude. The AC solve of the settled-gm rule is still made at every code, and its
frequency is moved by the load that the core's large signal adds. That load
is measured by drive runs at three codes (0, 10 and 60) and taken on straight
lines in code between them. The frequency of a code is then the arm's
resonance with the AC rule's load plus the added load.

A drive run (`benches/trimdrive_tran.spice`) simulates the analog top with
a static code and DETEN low, as the AC fixture does, with the motional arm
replaced by a current I cos(2 pi f t) from XO into XI at the AC rule's
frequency. The arm's Q of about 44 000 keeps its current sinusoidal, while
XO carries the harmonics of the NMOS in triode at its troughs. A current
source leaves those harmonics free, which sine voltage sources at XI and XO
would not. The drive starts at its crest, as the preset arm does, and is
zero at the operating point. The run takes 300 cycles at 100 steps a cycle
with trapezoidal integration.

The fundamentals of V(XI) - V(XO) and of the drive are taken by a Fourier
integral over the last 100 cycles, with the samples joined by straight lines.
Their ratio is the impedance Z that the arm sees at that amplitude.
Trapezoidal integration at 100 steps a cycle responds to a drive at f as the
circuit does at f(1 + 329 ppm), and Z is taken at that frequency. Two drives (1.1 and 1.3 mA) are
run, and the amplitude at which -Re(Z) = Rm is taken between them. Drives
that do not bracket it get up to three more by the secant. The reactance
there gives the large-signal load C = -1/(w Im(Z)), and the added load is C
less the load of the AC rule's frequency.

The rule's parameters are listed below.

| Parameter                | Value               |
|--------------------------|---------------------|
| anchor codes             | 0, 10, 60           |
| drive amplitudes         | 1.1 mA, 1.3 mA      |
| drive run                | 300 cycles at T/100 |
| Fourier window           | last 100 cycles     |
| secant steps at most     | 3                   |

## 2. Attempts

The table below compares each attempt with the settled transients of the
trimrule bench (arm preset at 1.05 and 1.35 mA, 300 cycles, zero growth over
the last 100). Every figure comes from the extracted bank at tt. The
transients at codes 10 and 60 and the rule of attempt 3 come from
`signoff sim signoff/cisvel.toml trimrule --corner tt --samples 0`. The
other runs went through `signoff sim` at tt as command benches on
configurations that include signoff/cisvel.toml, the transients at code 41
with the trimrule bench's presets and window.

| Code | Settled transient | Attempt 1 (AC)  | Attempt 2, sine from zero | Attempt 2, cosine | Attempt 3 (rule) |
|------|-------------------|-----------------|---------------------------|-------------------|------------------|
| 10   | +132.352 ppm      | +188.142 ppm    | +130.00 ppm               | +132.649 ppm      | +132.649 ppm     |
| 41   | -27.211 ppm       | -13.479 ppm     | -28.20 ppm                | -26.745 ppm       | -26.856 ppm      |
| 60   | -85.296 ppm       | -80.790 ppm     | -86.17 ppm                | -84.886 ppm       | -84.886 ppm      |

The errors against the settled transients follow.

| Attempt                         | Code 10   | Code 41   | Code 60   | Span 10 to 60 | Span error |
|---------------------------------|-----------|-----------|-----------|---------------|------------|
| settled transients              |           |           |           | 217.648 ppm   |            |
| 1, AC settled-gm rule           | +55.79    | +13.73    | +4.51     | 268.932 ppm   | 51.28 ppm  |
| 2, drive per code, sine         | -2.35     | -0.99     | -0.87     | 216.17 ppm    | 1.48 ppm   |
| 2, drive per code, cosine       | +0.30     | +0.47     | +0.41     | 217.535 ppm   | 0.11 ppm   |
| 3, AC with added load on lines  | +0.30     | +0.36     | +0.41     | 217.535 ppm   | 0.113 ppm  |

Attempt 1 is the rule of the note on the settled frequency below the AC rule.

Attempt 2 ran the drive bench at each code. Its first version drove a sine
that starts at zero at 1.05 and 1.35 mA. Such a drive moves a charge I/w
(7 pC) from XO to XI in its first half cycle, which lifted XI's mean from
0.354 V to about 0.8 V, and XI then took more than 500 cycles to return
through the feedback resistor. Its figures still came within 2.4 ppm. The
cosine drive starts as the preset arm does and met every code within
0.5 ppm.

Attempt 3 is attempt 2 at three codes only, because 64 codes of drive runs
would take more than two hours. The added load falls nearly on a straight
line from code 10 to code 60, as the table below shows, and flattens towards
code 0.
The figures come from the cosine drive at each code, the ones at codes 10
and 60 from the trimrule bench and the others from drive runs at codes 0, 41
and 63 under the same rule.

| Code | Drive amplitude | Large-signal load | Added load | Lines through 0, 10, 60 |
|------|-----------------|-------------------|------------|--------------------------|
| 0    | 1.231 mA        | 6.044 pF          | 0.689 pF   | 0.689 pF                 |
| 10   | 1.232 mA        | 7.101 pF          | 0.668 pF   | 0.668 pF                 |
| 41   | 1.218 mA        | 10.116 pF         | 0.345 pF   | 0.348 pF (-0.11 ppm)     |
| 60   | 1.252 mA        | 11.971 pF         | 0.153 pF   | 0.153 pF                 |
| 63   | 1.259 mA        | 12.267 pF         | 0.126 pF   | 0.122 pF (+0.12 ppm)     |

A straight line from code 10 to code 60 alone would put code 0 0.07 pF too
high, about 7 ppm, which is why code 0 is an anchor.

## 3. Settling

The rule and the transients both describe the oscillator 200 to 300 cycles
after the arm preset, and neither has settled by then. The self-bias of XI
through the feedback resistor settles with a time constant of about 100
cycles, and code 10 keeps creeping past 600 cycles. Runs of 1000 cycles
(windows of the last 100) give the figures below.

| Run                                     | Code 10      | Code 60      |
|-----------------------------------------|--------------|--------------|
| transients, 300 cycles (trimrule bench) | +132.352 ppm | -85.296 ppm  |
| drive runs, 300 cycles (rule)           | +132.649 ppm | -84.886 ppm  |
| transients, 1000 cycles                 | +134.79 ppm  | not run      |
| drive runs, 1000 cycles                 | +134.745 ppm | -84.775 ppm  |

The long transients preset the arm at 1.15 and 1.35 mA. The long drive runs
drove a sine from zero at 1.1 and 1.3 mA, whose charge had decayed by cycle
700. Both were run through `signoff sim` as command benches on
configurations that include signoff/cisvel.toml, at tt on the extracted
bank. At 1000 cycles the drive runs and the transients agree within
0.05 ppm at code 10. Taking the drive runs at code 60, the settled span from
code 10 to code 60 is about 219.5 ppm. That is 1.9 ppm above what the
300-cycle transients of the trim_rule row read, and the rule at 300 cycles
falls short by the same amount. Drive runs and transients of 1000 cycles
would take more than three times as long.

## 4. Codes between the anchors

The trimmid bench of the long configuration (`make trimmid`) checks the rule
at codes 33 and 50, which lie inside the window and between the anchors, in
the same way as the trimrule bench. The figures below come from one run at
tt (transistors with the extracted bank), which took 8 min 50 s with two
ngspice at once.

| Figure              | Code 33     | Code 50     | Span from 33 to 50 |
|---------------------|-------------|-------------|--------------------|
| AC settled-gm solve | +24.096 ppm | -48.544 ppm | 72.640 ppm         |
| rule                | +4.435 ppm  | -56.773 ppm | 61.208 ppm         |
| settled transient   | +3.754 ppm  | -57.003 ppm | 60.757 ppm         |
| rule error          | +0.681 ppm  | +0.230 ppm  | 0.451 ppm          |

## 5. Run times

The run times below were taken with two ngspice at once on a shared
machine. The trimrule bench was run twice.

| Run                                 | Simulations                           | Wall time              |
|-------------------------------------|---------------------------------------|------------------------|
| trimrule bench                      | 2 AC, 4 drive runs, 4 transients      | 7 min 19 s, 8 min 42 s |
| `make trim-table`                   | 64 codes of AC, 6 drive runs          | 7 min 37 s             |
| trimproc bench at tt                | 64 codes of AC                        | 83 s                   |
| trimproc bench at tt, code by alter | 64 codes of AC                        | 25 s                   |
| trimmid bench                       | 5 AC, 6 drive runs, 4 transients      | 8 min 50 s             |

The trimproc bench adds the table's anchors of the added load, which are
taken at tt, to the AC rule of each sample and corner. Drive runs there would
take about eight minutes a sample.

## 6. With the amplitude regulator

With the regulator in the core, the drive currents of 1.1 and 1.3 mA and the
transient presets of 1.05 and 1.35 mA all lie above the regulated swing, so
-Re(Z) never reached Rm and the trimrule bench stopped with a secant below
zero. The drives are now set per code from a swing (0.22 and 0.29 V at XI,
Im = 2 w CL V1), the bracket is halved until it spans 3%, and the transients
start 2% either side of the settled swing that the drives find. Each
transient fails if PC moves by more than 60 mV over its window. The table
below gives the trimrule bench at tt for each step (`signoff sim` of the
trimrule bench, extracted bank, I_max 200 uA).

| Step                                              | Error at 10 | Error at 60 | trim_rule |
|---------------------------------------------------|-------------|-------------|-----------|
| bracket narrowed at its interpolated point, 200 cycles a drive | -5.889 ppm | -0.611 ppm | 5.278 ppm |
| bracket halved, 200 cycles a drive                | -5.408 ppm  | -0.599 ppm  | 4.809 ppm |
| bracket halved, 300 cycles a drive                | +0.061 ppm  | +0.057 ppm  | 0.004 ppm |

The interpolated point stalled on the I_max side, where -Re(Z) falls by over
300 ohm within 25% of drive. At 200 cycles the node DC had not settled after
the regulator cut the current from I_max, and the added load at code 10 came
out at 0.149 pF against 0.088 pF at 300 cycles.
