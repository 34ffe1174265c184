# Memristor emulator tile

The cell `memristor_emulator` emulates a flux-controlled memristor with a cubic charge-flux relation, q = alpha phi + beta phi^3. Its memductance is W(phi) = alpha + 3 beta phi^2, and the terminal current is i = W(phi) v with phi the integral of the terminal voltage ("An Ultra Low-Voltage Ultra Low-Power Memristor", section 2, equations (6) to (9)).

The tile follows the block diagram of the same paper (section 5.1, Fig. 5) and contains four `ulv_opamp` and two `ulv_multiplier` instances.

| stage | block | function |
|---|---|---|
| 1 | op-amp | buffer on the drive, so the tile does not load its source |
| 2 | op-amp | integrator, whose output is the flux |
| 3 | multiplier | both inputs on the flux, output phi^2 |
| 4 | op-amp | current-to-voltage conversion of the squared flux |
| 5 | op-amp | sum that sets alpha and beta |
| 6 | multiplier | W(phi) times the buffered drive, output the tile current |

The paper places a resistor across the integrator's capacitor so that the op-amp's offset cannot drive it into the rail. One tile bias input feeds every op-amp and multiplier through mirrors, and a current table of every branch is held against 8.6 uA (4.3 uW at 0.5 V). The tile is not built, and its pins are not fixed yet.

## Drive

The tile runs from VDD = +0.25 V and VSS = -0.25 V. It is driven with a 50 mV sine about analog ground, without offset, at 2 kHz and at 8 kHz.

## Specification

| row | figure | limit | kind |
|---|---|---|---|
| pinch_2k | loop_2k.pinch_ratio | at most 0.05 | binding |
| pinch_8k | loop_8k.pinch_ratio | at most 0.05 | binding |
| lobe_2k | loop_2k.lobe_ratio | at least 0.05 | binding |
| lobe_shrink | loops.shrink_ratio | at most 1 | binding |
| theory_error | loop_2k.theory_error_pct | at most 20 % | binding |
| power | supply.power_uw | at most 4.3 uW | stretch |
| pinch_2k_mismatch, pinch_8k_mismatch | pinch ratio, mean plus 3 sigma of 30 samples | at most 0.05 | stretch |

The pinch ratio is the current at the drive's zero crossings over the peak current. The lobe ratio is the lobe area over peak voltage times peak current. The signed area of i dv over a whole period is zero for any flux-controlled memristor under a sine drive, because the two lobes turn in opposite senses and have equal areas. The lobe area is therefore integrated over the half period of positive drive. The shrink ratio is the lobe area at 8 kHz over the lobe area at 2 kHz.

## Derived requirements

Two rules follow from these rows and bind the tile before it is sized.

### Lag and offset of the voltage path

At a zero crossing of the drive the flux is at its extreme, so the tile current there is set by the lag and the offset of the voltage path into the last multiplier. The pinch ratio is at least sin(lag) + Vos / 50 mV. The lag term changes sign between the rising and the falling crossing while the offset does not, so at one of the two crossings they add in full. The lag and the offset must therefore share the 0.05 of the pinch rows, and 8 kHz sets the bandwidth.

| systematic offset | offset term | lag term allowed | unity-gain frequency needed at 8 kHz |
|---|---|---|---|
| 0 mV | 0 | 0.050 | 160 kHz |
| 0.5 mV | 0.010 | 0.040 | 200 kHz |
| 1 mV | 0.020 | 0.030 | 267 kHz |

The buffer must hold at most 1 mV of systematic offset and a unity-gain frequency of at least 270 kHz plus margin at every corner. Any lag of the last multiplier's voltage input counts against the same budget. IBIAS, the headroom of the buffer and the tile's current table are derived from this figure.

The figure of 270 kHz is a floor. Written in full, the pinch ratio is (sin(lag) + Vos / 50 mV) times W(phi) at the crossing times 50 mV over the peak current. With a zero flux mean the memductance is at its largest at the crossings, so this factor is at least 1, and it grows with the cubic term. The final bandwidth and offset therefore come from the chosen alpha, beta and flux offset, and the 2 kHz row must be checked as well as the 8 kHz row, because the offset term does not fall with frequency.

### Flux operating point

After the drive has settled the flux is phi = phi0 - (V/w) cos(wt). If its mean phi0 is zero, phi^2 = (V/w)^2 (1 - (v/V)^2), the current is a single-valued function of v, and the loop has no lobe. An integrator without DC feedback has its mean set by the op-amp's offset, and 1 mV times the 45 dB of the op-amp's gain row is 178 mV, most of the 250 mV half rail. A transient that starts with the flux at zero has phi0 = V/w and shows lobes in its first periods even when the settled loop closes or saturates.

The tile must therefore set the flux operating point on purpose:

- The integrator has defined DC feedback, so phi0 is fixed by design and not by offset.
- The lobe comes from a controlled flux offset or a controlled phase of the flux path, sized so that lobe_2k holds at every corner and lobe_shrink stays below 1.
- The loop benches measure only after the mean of the flux has settled, and theory_error compares with equation (9) evaluated with the tile's settled flux, not with an integral started at zero.

The flux offset study (`benches/studies/flux_offset.sp`) drives an ideal cubic memristor with alpha = 1 uS and beta = 2e4 S/(V s)^2 at 50 mV and 2 kHz, and measures the fourth period.

| case | initial flux | settled mean | lobe ratio |
|---|---|---|---|
| start_zero | 0 | V/w | 0.461152 |
| mean_zero | -V/w | 0 | 5.97546E-07 |

Both figures were printed by `ngspice -b benches/studies/flux_offset.sp`.

## Status

The tile is not built. Every row above stands on the pending list, and the two rules are kept there under `unbuilt:memristor:requirements` until the tile's benches show them at every corner.
