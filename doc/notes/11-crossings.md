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

The table below gives each row's figure against its limit. The det_trip
row comes from a later run of the det bench at the same three corners,
after the detector's offset was taken from a junction reference (section 3).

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
| det_trip           | 102 to 138 mV    | 121.3 mV   | 127.7 mV    | 116.9 mV    |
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

## 3. Detector

With its earlier offset, a bias current through rhigh and rppd, the detector
tripped at 94.4 mV at ss_fastpass, under the 102 mV bound of det_trip. Slow
transistors at -40 C with fast passives lowered the trip, and the four locked
corners do not reach this case. The offset is now a tap difference of a
resistor string across a junction (note on the detector offset reference).

The det bench was run again at eight crossings, slow transistors with fast
passives and fast transistors with slow passives, each at -40 and 85 C and at
1.08 and 1.32 V. The corners were added in a second scratch configuration that
includes the project's sign-off configuration. The table below gives the trip
before and after the change, from the schematic, by
`signoff sim build/scratch/det_crossings.toml det --corner CORNER`. The earlier
figures were run on commit 90ad622.

| MOS | Temperature | VDD    | res, cap, hbt | Earlier offset | Junction reference |
|-----|-------------|--------|---------------|----------------|--------------------|
| ss  | -40 C       | 1.08 V | bcs           | **94.4 mV**    | 127.7 mV           |
| ss  | -40 C       | 1.32 V | bcs           | **95.1 mV**    | 127.0 mV           |
| ss  | 85 C        | 1.08 V | bcs           | 106.2 mV       | 119.3 mV           |
| ss  | 85 C        | 1.32 V | bcs           | 106.5 mV       | 118.7 mV           |
| ff  | -40 C       | 1.08 V | wcs           | 127.8 mV       | 126.3 mV           |
| ff  | -40 C       | 1.32 V | wcs           | 128.8 mV       | 125.4 mV           |
| ff  | 85 C        | 1.08 V | wcs           | 134.5 mV       | 117.6 mV           |
| ff  | 85 C        | 1.32 V | wcs           | 134.8 mV       | 116.9 mV           |

Every crossing now lies inside 102 to 138 mV, from 116.9 to 127.7 mV.

## 4. Power-on reset

The earlier power-on reset missed at every crossing as it did at the locked
corners. The redesigned cell holds its window at all three.
