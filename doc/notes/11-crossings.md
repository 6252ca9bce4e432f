# Crossing corners

## 1. Corners

Each block's shortest bench was run once, outside CI, at three crossings that
the specification's ranges allow. The corners were added in a scratch
configuration that includes the project's sign-off configuration. The table
below gives them.

| Corner      | MOS | Temperature | VDD    | res, cap | hbt |
|-------------|-----|-------------|--------|----------|-----|
| ff_low      | ff  | 85 C        | 1.08 V | bcs      | bcs |
| ss_fastpass | ss  | -40 C       | 1.08 V | bcs      | wcs |
| ff_slowpass | ff  | 85 C        | 1.32 V | wcs      | bcs |

Every figure comes from the schematic and was made by
`signoff sim build/scratch/crossings.toml BENCH --corner CORNER --samples 0`.
The loop, start and current benches were not run, since they are whole-macro
transients. The bank schematic had already lost its estimated wire loads for
the drawn bank, so the rn, trim and steady figures leave out about 60 fF per
node and 2 fF per bottom plate. The squarer ran at 34 mV on XO. The power-on reset and wake benches ran after the changes of the
power-on reset and wake notes (the power-on reset cell itself is unchanged).

## 2. Figures

The table below gives each row's figure against its limit.

| Row                | Limit            | ff_low     | ss_fastpass | ff_slowpass |
|--------------------|------------------|------------|-------------|-------------|
| rn_min             | at least 400 ohm | 564 ohm    | 746 ohm     | 534 ohm     |
| rn_nom             | at least 60 ohm  | 189 ohm    | 257 ohm     | 154 ohm     |
| trim_minus_corners | at least 50 ppm  | 55.6 ppm   | 53.0 ppm    | 101.2 ppm   |
| trim_step_corners  | at most 7 ppm    | 5.58 ppm   | 5.72 ppm    | 6.78 ppm    |
| core_pm            | at least 45 deg  | 88.2 deg   | 86.9 deg    | 90.8 deg    |
| squarer_pm         | at least 45 deg  | 64.1 deg   | 56.8 deg    | 76.0 deg    |
| core_wake          | at most 20 us    | 1.34 us    | 1.70 us     | 2.41 us     |
| squarer_wake       | at most 20 us    | 0.76 us    | 1.27 us     | 1.24 us     |
| det_trip           | 102 to 138 mV    | 111.6 mV   | **94.4 mV** | 134.8 mV    |
| squarer_swing      | at most 10% VDD  | 0%         | 0%          | 0%          |
| steady_amplitude   | at least 197 mV  | 336 mV     | 364 mV      | 303 mV      |
| sleep_current      | at most 1 uA     | 0.59 uA    | 0.41 uA     | 0.68 uA     |
| por_static         | at most 1 uA     | 0.53 uA    | 0.41 uA     | 0.61 uA     |

The power-on reset bench gives the levels below for the redesigned cell (power-on
reset note), from `signoff sim build/scratch/crossings.toml por --corner CORNER`.
The project holds release between 0.8 and 1.0 V and reset at most 1.05 V. The
table of section 2 gives por_static and sleep_current of the earlier cell.

| Figure   | ff_low  | ss_fastpass | ff_slowpass |
|----------|---------|-------------|-------------|
| trip_v   | 0.879 V | 0.892 V     | 0.880 V     |
| reset_v  | 0.724 V | 0.792 V     | 0.720 V     |
| idd_ua   | 0.186   | 0.109       | 0.231       |
| delay_us | 2.08    | 3.31        | 4.08        |

## 3. Misses

The detector trips at 94.4 mV at ss_fastpass, under the 102 mV bound of
det_trip. Slow transistors at -40 C with fast passives lower the trip amplitude,
and the four locked corners do not reach this case. The detector was not
changed. A row at this crossing needs a corner of its own, because a row's
`at` can move the supply and temperature but not the passives, so the miss is
listed instead.

The earlier power-on reset missed at every crossing as it did at the locked
corners. The redesigned cell holds its window at all three.
