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
resistors and MIM capacitors. This is a first cut: the whole circuit is
simulated as a schematic with estimated wire loads. The core is not drawn
yet.

## Block diagram

```
 vdd ──┬──────────────────────────────────────────────────────────────────────┐
       │ funtick_bias        funtick_core                                     │
       │ ┌──────────┐ibranch┌──────────────────────────────────────────────┐  │
       │ │ beta     ├──────►│ mirror ── vr: R_REF ∥ C_R ── hold ─► hold2_r │  │
       │ │ multiplier iota  │        └─ vc: C_IN+, 8 slices ─ hold ─► hold2_c │
       │ │ start-up ├──────►│        OTA(hold2_c, hold2_r) ─► R_Z + C_OUT ─┼──┼─ vctl
       │ └──────────┘       └──────────────────────▲───────────────────────┘  │
       │                         share, reset, track, transfer                │
       │                    ┌────────────────┐   ┌──────────────────────────┐ │
       │                    │ funtick_phases │◄──┤ funtick_vco              │◄┘
       │                    └────────────────┘   │ vctl → ictl, ring, buffer├──► clk
       │                                         └──────────────────────────┘
 enable, low_range: static pins to every block
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| enable | input, static | high runs the oscillator; low stops it with clk low, turns the bias off and discharges vc and C_OUT |
| low_range | input, static | low selects 2 MHz (one slice), high selects 250 kHz (eight slices) |
| clk | output | full-swing clock |

## Results

RESULTS_TABLE

## Use

    make run     # the whole oscillator at tt in both ranges: frequencies, range ratio and power
    make test    # everything CI runs: the measurement tests and the sign-off run

The project needs `signoff`, the sign-off command installed on the design
machines (with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`). `make test`
ends with `signoff run signoff/funtick.toml`, whose last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | funtick, funtick_bias, funtick_vco, funtick_phases and funtick_core |
| `cells/core/` | the core's subcircuits: rref, mirror, ota, slice, sample_hold |
| `bench/` | ngspice decks, with their Python post scripts in `bench/post/` |
| `measure/` | waveform measurements (period, frequency, settling, excursion) |
| `tests/` | tests of `measure/`, with their synthetic inputs in `tests/cases/` |
| `tools/` | sizing scripts and the generators of `tables/` |
| `tables/` | gm/ID and delay tables swept from the kit's models (generated) |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | design notes, the design review and recorded attempts |

## Verification

Whole-circuit benches start near lock from initial conditions, except the
start-up benches, and count output cycles. Final values are always taken from
cycles or runs that the judged figure does not include. The start-up benches
take their final frequency from a separate run at the same corner that starts
near lock with the bias running, and a start-up run that ends more than 1 %
away (2 % for the bias current) is charged its whole length.

| Bench | Figures | Method |
|---|---|---|
| lock | f_high_khz, f_low_khz, range_ratio, power_uw | both ranges; mean over the last 32 of at least 64 locked cycles, refused unless the 32 before agree within 0.3 % |
| drift | drift_pct | the row's supply and temperature, then 1.2 V and 27 °C in the same deck |
| startup | time_us | 10 us supply ramp and enable rising, high range |
| startup_low | time_us | 10 us supply ramp in the low range |
| step | settle_cycles, excursion_pct | 5.0 ± 0.25 % step calibrated on a free-running VCO copy, injected at ictl through 10 MΩ |
| bias_start | settle_us | 1 ms supply ramp and enable rising |
| mismatch | error_pct, offset_mv | fixed-seed DC runs of the OTA and the branch mirror |
| review_duty, review_switch, rref_tc, ota_op, ota_range, vco_tune, phases_timing | see the design review | block decks for the review's cases |

CPU_TABLE
