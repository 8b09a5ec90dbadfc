# gigaring-radar-tdc

A duty-cycled 6-bit time-to-digital converter for the receiver of an impulse-radio UWB
radar on SKY130 (sky130A). It measures the delay from the transmit trigger, the rising
edge of the 50 MHz reference, to the pulse detector's rising edge on STOP, in 64 steps
of 312.5 ps across the 20 ns reference period. The phase interpolator is a multiplying
delay-locked ring: four pseudo-differential current-starved stages give eight phases at
400 MHz, and every eighth ring cycle the mux in the first stage replaces the ring's edge
with the reference edge, so phase error never accumulates. A phase-frequency detector
and charge pump trim the ring's starving current so that the eighth edge meets the
reference. The converter is powered down between radar frames.

## Block diagram

```
 REF --edge_rx--ref_path--replica x2--+--------------> delay_cell 1 (mux) --> cells 2..4 --> 8 phases
                                      |                    ^ SEL, SELB          ^ PB, NB       |
                                      +--> pfd <-- phase 7 edge, gated by Q     |        tap_buffer x8
                                            |                                   |              |
                                  charge_pump --> loop_filter --> vtoi <-- bias |       arbiter x8 <-- STOPCK
                                                                  (VCTRL)       |              |
 STOP --edge_rx--replica x2--tap_buffer--stop_tree -- STOPCK                    |            ARB[7:0]
                                                                                |              |
      counters A, B, TC, select hold, pfd clear, phase encoder, VALID  <--------+---- tdc_logic (d_cosim)
```

The analog blocks are SPICE subcircuits in `spice/`, one block to a file, and the logic
is SystemVerilog in `rtl/`, co-simulated in ngspice through d_cosim and Icarus.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| EN | input | high converts, low powers down |
| RST_N | input | low resets the counters, encoder, select and VALID and parks the ring on the reference; may be tied to EN |
| REF | input | 50 MHz reference, its rising edge is time zero; after reset or EN rising, the ring launches on the first rising edge that follows a falling one |
| STOP | input | its rising edge is measured, 10 ns or more after the previous stop |
| CODE[5:0] | output | code of the last conversion, settled within 10 ns of the stop |
| VALID | output | high while CODE holds a conversion of the current or previous period; low for 48 reference periods from the launch after reset or EN rising, and after a period without a stop |

Code k holds for a stop between k x 312.5 ps and (k + 1) x 312.5 ps after REF, both at
their 50 % crossing at the pins.

## Results

Schematic figures (the drawn core is not yet in the sign-off configuration). Convert and
settle figures are from the clean-clone CI run (`make test`, `signoff run
signoff/tdc.toml`) of 2026-12-22 at commit f76ed60, ngspice 45 on sky130A. That run's
start-up, restart and block benches had not finished when this table was written, so
their rows are left empty here and stay in `signoff/pending`. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 85 C); the mismatch column is five fixed
seeds at tt. Rows that miss their limit are listed in `signoff/pending` with their figure.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch (5 seeds) | Source |
|---|---|---|---|---|---|---|
| codes at the 64 centres | 64 | 64 | 56 | 64 | 59 to 64 | schematic |
| re-injection step | at most 78 ps | 38.7 ps | 35.4 ps | 158.1 ps | 43.1 to 228.4 ps | schematic |
| settle cycles from 30 mV | at most 30 | 14 | 31 (not settled) | 15 | 12 to 22 | schematic |
| sign changes while settling | at most 1 | 8 | 1 | 3 | 4 to 9 | schematic |
| loop gain a (project row, 0.15 to 0.6) | | 0.173 to 0.309 | 0.049 to 0.056 | 0.298 to 0.324 | 0.109 to 0.374 | schematic |
| power, converting every period | at most 1.0 mW | 0.719 mW | 0.557 mW | 1.037 mW | 0.717 to 0.738 mW | schematic |
| code latency (project row) | at most 10 ns | 8.86 ns | 9.18 ns | 8.70 ns | 8.84 to 8.90 ns | schematic |
| select margins, rise / fall (project rows) | at least 50 ps | 139.7 / 181.2 ps | -15.7 / 6.7 ps | 153.7 / 280.0 ps | -48.1 to 137.3 / 155.0 to 192.7 ps | schematic |
| lock search against the settled loop (project row) | within 3 mV | 0.96 mV | -4.83 mV | -0.52 mV | -1.29 to -0.16 mV | schematic |
| enable to first valid code | at most 2000 ns | run not finished | | | | schematic |
| DNL, INL, model agreement | | not built | | | | model |
| jitter (stretch) | at most 0.05 LSB | not built | | | | estimate |

The power row is set at tt alone; the other corners are printed for information.

## Commands

Run the converter at typical and print its codes and figures:

    make convert

Run the tests, the whole sign-off and print the open items (this is what CI runs):

    make test

The project needs the `signoff` command of the chip image, with ngspice 45, Icarus
Verilog 13, tclsh with tcllib and the sky130A kit under `$PDK_ROOT`. signoff's last
line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

## Benches

Every bench instantiates `tdc` (or one block with its real load) and runs one ngspice
thread with fixed seeds. `convert` and `settle` are command benches
(`benches/lock_run.tcl`): open-loop runs of the free ring at 0.7 V and 0.9 V and up to
three secant steps estimate the control voltage for 400 MHz, up to three closed-loop
passes of six frames refine it, and the bench's deck then starts from it. Each run is
its own ngspice process, because d_cosim does not survive a reset. Figures are computed
by the Tcl post scripts in `benches/post/` with the tested procedures of
`scripts/measure.tcl`.

| Bench | What it runs | Figures | Simulated time |
|---|---|---|---|
| restart | at tt, EN cycled with RST_N held high, rising once with REF low and once with REF high, a stop in every frame | valid_wrong, first codes | 2.43 us |
| startup | EN and RST_N rising with REF high, a stop in every frame, 1.42 us window | first_code_ns, bias_ns, valid_wrong | 1.47 us |
| settle | lock search, then 30 frames from 30 mV above and from 30 mV below the locked VCTRL, a stop in every frame | cycles, sign_changes, start_above_mv, start_below_mv, a, a_max | about 1.8 us |
| convert | lock search, 4 frames from the locked VCTRL, then one stop at each code centre, k = 33 n mod 64, two stops a frame, codes read 10 ns after each stop | codes_right, reinjection_step_ps, power_mw, code_latency_ns, lock_error_mv, select margins, phase steps | 1.0 us to 1.25 us |
| bias_start | bias with its loads, from EN rising and from a supply ramp | settle_ns, bias_ua | under 1 min of CPU |
| cp_buffer | the pump's unity-gain buffer, loop broken in .ac, and its tracking with vtoi's currents switching | phase_margin_deg, tracking_mv | under 1 min of CPU |
| pump | the charge pump's source and sink over VCTRL, and UP and DN overlap | ratio_min, ratio_max, overlap_ps | short |
| ring_range | open-loop ring at the pump's lowest and highest VCTRL and at VDD | f_low_mhz, f_high_mhz, f_vdd_mhz, vlock_headroom_v | short |
| powerdown | EN low with REF and STOP running | idd_ua | about 2 min of CPU |

The converter benches cost about 1 s of CPU per simulated ns on this machine (profile of
a 150 ns start-up run at tt: 923 devices, 5004 equations, 7695 timepoints at the 20 ps
step cap, 73 % of the time in device evaluation), so a corner or seed of convert, settle
and startup together costs about 70 CPU minutes. The CPU time of each bench at tt and at
ss_cold has not yet been measured one by one; the whole run is far over the 240 CPU
minutes of the budget and is listed in `signoff/pending` (signoff_runtime).

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the
  run that covers it.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
