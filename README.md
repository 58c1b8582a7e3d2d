# Funtick

Funtick is a switched-capacitor frequency-locked RC oscillator for IHP SG13G2,
the always-on sleep and wake-up clock of a low-power radio SoC. It runs at
2 MHz or 250 kHz from one supply of 1.08 to 1.32 V over -40 to 85 °C, and is
designed for a frequency drift within ±1.5 % over supply and temperature
without trimming. A beta-multiplier reference sets one current, which matched
PMOS mirrors copy into two branches of 1.2 uA. One branch flows through
R_REF (250 kΩ) and sets V_R. The other charges C_IN+ and is drained by C_SW,
switched at the output frequency. An OTA compares the two held voltages and
tunes a current-starved ring VCO until they are equal, so F = 1/(R_REF·C_SW),
with C_SW = 2 pF in the high range and 16 pF in the low range.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices,
resistors and MIM capacitors. The whole circuit is simulated as a schematic,
the core without wire loads. The core is drawn (`doc/layout.png`) and judged
alone, extracted, by `signoff/funtick_core.toml`, but the whole-circuit
benches do not run the extracted core yet.

## Block diagram

```
 funtick_bias         funtick_core (drawn: layout/funtick_core.py)
 +------------+ ibranch +--------------------------------------------------+
 | beta       |-------->| mirror -> vr: R_REF, C_R -> hold -> hold2_r      |
 | multiplier |  iota   |        -> vc: C_IN+, slices -> hold -> hold2_c   |
 | start-up   |-------->| OTA(hold2_c, hold2_r) -> R_Z + C_OUT             |--+ vctl
 +------------+         +--------------------------------------------------+  |
                            ^ share, reset, track, transfer                   |
                         +--+---------------+    +-----------------+          |
                         | funtick_phases   |<---| funtick_vco     |<---------+
                         +------------------+    | vctl -> ictl,   |
                                                 | ring, buffer    |---> clk
                                                 +-----------------+
 vdd, vss, enable and low_range go to every block
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| enable | input, static | high runs the oscillator; low stops it with clk low, turns the bias off and discharges vc and C_OUT |
| low_range | input, static | low selects 2 MHz (one slice), high selects 250 kHz (eight slices) |
| clk | output | full-swing clock |

## Results

All figures are from the schematic (no layout is extracted yet) and come
from the sign-off run of the clean-clone `bash .ci/run` of 2026-12-23
(`signoff run signoff/funtick.toml`, verdict SIGNOFF OPEN). A figure marked
"stopped" was not measured because its ngspice run stopped with "timestep too
small" (see the design notes). Rows not met are listed in `signoff/pending`
with their reasons.

| Figure | Specification | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| High-range frequency (kHz) | 1940 to 2060 at tt, 1500 to 2700 | 1985.3 | 1621.5 | 2428.6 |
| Low-range frequency (kHz) | | 248.06 | 202.82 | 298.25 |
| Range ratio | 7.96 to 8.04 | 8.003 | 7.995 | 8.143 |
| Power, high range (uW) | at most 20 at tt | 9.50 | 5.51 | 14.35 |
| Drift, high range (%) | ±1.5 | -0.63 to -0.25 (one point stopped) | -0.39 to -0.12 (one point not locked) | -1.86 to +0.19 |
| Drift, low range (%) | ±1.5 | stopped | -0.37 to -0.11 (two points stopped) | -3.50 to +0.56 (one point stopped) |
| Mismatch error, 3σ (%) | ±1.5 | high range -0.96 to +0.66, low range -1.29 to +0.87 (100 samples each) | | |
| OTA offset σ (mV, stretch) | at most 1 | 0.59 high range, 0.92 low range | | |
| Start-up, high and low range | at most 100 us | stopped | stopped | stopped |
| Step, high range: settle (cycles), excursion (%) | at most 60, at most 30 | stopped | 136, 0 | 203, 37 |
| Step, low range | at most 60, at most 30 | stopped | stopped | stopped |
| Bias start-up (us), ramp and enable | at most 50 | 0, 2.4 | 0, 2.8 | stopped |

Block figures from the same run: OTA transconductance 1.57 uS (high range)
and 0.20 uS (low range) at tt, gain 69 dB at tt and 45 dB at fast_hot in the
low range, input V_SD at least 230 mV; share switch time constant 2.06 ns at
ss, 85 °C and 1.08 V; held difference moving by 0.016 % (high range) and
0.043 % (low range) of V_R between share duties of 0.4 and 0.6 at tt, but
0.318 % at fast_hot in the low range; non-overlap gaps 8.5 to 12.5 ns; VCO
floor 0.17 to 0.195 F against 0.2 F.

### Drawn core

The core is drawn by `layout/funtick_core.py` (gdstk) on device cells that
the kit's KLayout PCells make. The eight slices and the ten C_IN+ units share
one MIM array, slice 0 in its middle and the other slices about it, inside a
ring of dummy units, with a grounded TopMetal1 strip between every two units.
One slice cell (plate, share and reset switches) is placed eight times. The
eight fingers of the replica on vr sit in ring units above and below the
slices, each in a copy of the slice cell whose plate is tied to vss, so that
every finger has a share switch's shape and surroundings. The branch mirror's
fingers, each a stack of three 8 um units, are interdigitated about one centre
between two dummies, and the fingers of one device are joined at every joint
of the stack. The OTA's input pair is common-centroid, and its two load stacks
are interleaved unit by unit with both centroids on the row's centre. R_REF and
R_Z segments alternate between dummies, and the C and R hold paths are mirror
images. The figures below are from `signoff run signoff/funtick_core.toml -j 2`
(SIGNOFF PASS). The null is the phase frequency at which hold2_c equals
hold2_r, with the loop open and the phases driven by transistor inverters
(bench `core_null`).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| High-range null (kHz) | 1982.25 | 1619.60 | 2461.73 |
| Low-range null (kHz) | 248.066 | 202.602 | 308.197 |
| Null ratio (7.96 to 8.04) | 7.9908 | 7.9940 | 7.9875 |
| Plate capacitance spread (fF, at most 2) | 0.045 | 0.045 | 0.045 |

DRC has no violation in the kit's KLayout deck, LVS matches 157 devices and
13 ports, the extracted wiring is 3437 fF and the area is 0.259 mm². The run
notes that the core_null operating point converged only by ngspice's
transient fallback. Mismatch is not simulated on the drawn core.

## Use

    make run     # the whole oscillator at tt in both ranges: frequencies, range ratio and power
    make test    # everything CI runs: the measurement tests and the sign-off run
    make layout  # build/funtick_core.gds (needs gdstk from PyPI); make doc/layout.png redraws the picture

The project needs `signoff`, the sign-off command installed on the design
machines (with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`). `make test`
ends with `signoff run signoff/funtick.toml` and `signoff run
signoff/funtick_core.toml`, whose last lines are the verdicts.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | funtick, funtick_bias, funtick_vco, funtick_phases and funtick_core |
| `cells/core/` | the core's subcircuits: rref, mirror, ota, slice, sample_hold |
| `bench/` | ngspice decks, with their Python post scripts in `bench/post/` |
| `layout/` | the core's drawing script and its KLayout helpers (device cells, picture) |
| `measure/` | waveform measurements (period, frequency, settling, excursion) |
| `tests/` | tests of `measure/`, with their synthetic inputs in `tests/cases/` |
| `tools/` | sizing scripts and the generators of `tables/` |
| `tables/` | gm/ID and delay tables swept from the kit's models (generated) |
| `signoff/` | the sign-off configurations, the specification's limits and the pending list |
| `doc/` | design notes, the design review and recorded attempts |

## Verification

Whole-circuit benches start near lock from initial conditions, except the
start-up benches, and count output cycles. They share one accuracy,
`bench/accuracy.inc`: gear integration, reltol 1e-4, trtol 1, and a largest
step of 1/500 of the nominal period (1 ns high range, 8 ns low range), the
cure for the runs that stopped (design notes). Final values are always taken from
cycles or runs that the judged figure does not include. The start-up benches
take their final frequency from a separate run at the same corner that starts
near lock with the bias running, and a start-up run that ends more than 1 %
away (2 % for the bias current) is charged its whole length.

| Bench | Figures | Method |
|---|---|---|
| lock | f_high_khz, f_low_khz, range_ratio, power_uw, scatter_high_pct, scatter_low_pct | both ranges, 100 us and 560 us; mean over the last 32 (high) or 16 (low) locked cycles, refused unless as many before agree within 0.1 %; the period scatter about a five-period moving average |
| drift | drift_pct | the row's supply and temperature, then 1.2 V and 27 °C in the same deck |
| startup | time_us | 10 us supply ramp and enable rising, high range |
| startup_low | time_us | 10 us supply ramp in the low range |
| step | settle_cycles, excursion_pct | 5.0 ± 0.25 % step calibrated on a free-running VCO copy, injected at ictl through 10 MΩ |
| bias_start | settle_us | 1 ms supply ramp and enable rising |
| mismatch | error_pct, offset_mv | fixed-seed DC runs of the OTA and the branch mirror |
| mirror_ratio | ratio_error_pct | the branch mirror alone, r branch on R_REF and c branch held at v(vr); the planted mirror fault's row |
| leakage | vc_vr_pct and the other held nodes | the core with its switches in their lock states and every held node at its lock voltage; off-state currents as shares of F |
| soc_start | time_us, peak_khz | the integrator's start: 10 us ramp through a 10 Ω regulator output, tie cells and buffers on the pins, a kit flip-flop on clk, no initial conditions |
| review_duty, review_switch, rref_tc, ota_op, ota_range, vco_tune, phases_timing | see the design review | block decks for the review's cases |
| core_null (funtick_core.toml) | f_null_high_khz, f_null_low_khz, null_ratio, plate_spread_ff | extracted core, loop open, phases through transistor inverters; in each range one run at the nominal frequency and one at the frequency it predicts, the null between them with 1/hold2_c taken as linear in frequency; the plate spread from the extracted netlist |

### CPU time

The table below is `python3 tools/run_times.py` on the same clean-clone
sign-off run. Each run is one single-threaded ngspice process, and signoff
runs at most eight at a time on eight cores, so a run's span is close to its
CPU time. Runs that stopped early in ngspice are short (the step run at tt,
for example), so these times understate the finished benches.

| Bench | Runs | One run at tt (s) | All runs (s) |
|---|---|---|---|
| bias_start | 3 | 6 | 16 |
| drift | 24 | 368 | 8212 |
| lock | 3 | 872 | 2600 |
| mismatch | 200 | 14 | 3632 |
| ota_assist | 3 | 1 | 2 |
| ota_op | 6 | 1 | 8 |
| ota_range | 6 | 0 | 2 |
| phases_timing | 6 | 13 | 335 |
| review_duty | 6 | 56 | 951 |
| review_switch | 4 | 1 | 2 |
| rref_tc | 3 | 0 | 1 |
| startup | 3 | 424 | 1066 |
| startup_low | 3 | 48 | 215 |
| step | 6 | 22 | 5344 |
| vco_tune | 6 | 59 | 356 |

The whole `.ci/run` took 52 minutes on eight cores (377 single-core
minutes), against an aim of 30. About 60 single-core minutes of it are the
200 mismatch samples, each of which spends most of its 14 s loading the kit's
models, and the drift bench takes 137. Runs that complete instead of stopping
will lengthen the step and start-up benches.
