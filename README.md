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
| VALID | output | high while CODE holds a conversion of the current or previous period (after a period without a stop, the older code for up to 10 ns into the next period); low for 48 reference periods from the launch after reset or EN rising, and after a period without a stop |

Ideally, code k holds for a stop between k x 312.5 ps and (k + 1) x 312.5 ps after REF,
both at their 50 % crossing at the pins. The datasheet gives the transfer's offset.

## Results

Schematic figures (with the drawn core the converter does not lock and gives no right code,
so the sign-off configuration simulates the schematic core), ngspice 45 on
sky130A with trapezoidal integration and a 12.5 ps step cap (20 ps in the enable benches of run F). Rows marked A are from the
clean-clone CI run (`make test`, `signoff run signoff/tdc.toml`) of 2026-12-23 at commit
2242f39, which took 109.8 minutes on eight cores. In that run the convert and model
benches stopped at seeds 2 and 5 on the frame start of their model block run (mended
since, `doc/design_notes.rst`, 'Timed model'), so their mismatch figures are from the
earlier run; the mismatch figures marked C are from the clean-clone CI run at commit
174165a, where those benches ran at every seed. Rows marked B are from the clean-clone CI run of 2026-12-22 at commit
1c1265c: run A printed them too, but its records were removed before those figures
were copied. Rows marked D are from `signoff sim` runs at tt of 2026-12-23 on the
working tree that split the restart bench in two; the clean-clone CI run of 2026-12-23 at
commit 381d0a8 (E), which took 86.8 minutes on eight cores, gave the same restart
figures, and every row that it failed failed with the figure that this table gives. Rows
marked F are from the clean-clone CI run of 2026-12-24 at commit 10944c8, which took
75.9 minutes on eight cores, with the start-up and restart benches at a 20 ps step cap and
a 1.26 us start-up window; its convert, settle and model figures are those of run A, every row
that it failed is listed in `signoff/pending`, and it caught the three planted faults. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 85 C); the mismatch column is five fixed
seeds at tt. Rows that miss their limit are listed in `signoff/pending` with their figure.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch (5 seeds) | Source |
|---|---|---|---|---|---|---|
| codes at the 64 centres | 64 | 64 | 57 | 64 | 64, 64, 64, 64, 59 (C) | schematic, A |
| re-injection step | at most 78 ps | 80.2 ps | 34.1 ps | 154.2 ps | 54.5, 96.7, 76.9, 71.0, 284.4 ps (C) | schematic, A |
| settle cycles from 30 mV | at most 30 | 18 | 31 (not settled) | 15 | 12 to 22 (C) | schematic, A |
| sign changes while settling | at most 1 | 9 | 1 | 3 | 3 to 11 | schematic, A |
| loop gain a, lowest (project row, 0.15 to 0.6) | | 0.160 | 0.045 | 0.255 | | schematic, A |
| power, converting every period | at most 1.0 mW | 0.718 mW | 0.557 mW | 1.0315 mW | 0.716 to 0.737 mW (C) | schematic, tt from A, the rest B |
| code latency (project row) | at most 10 ns | 8.86 ns | 9.16 ns | 8.69 ns | 8.84 to 8.88 ns (C) | schematic, A |
| select margins, rise / fall (project rows) | at least 50 ps | 133.9 / 182.2 ps | -13.4 / 8.1 ps | 159.9 / 281.4 ps | -36.0 (seed 5) and 116.1 to 136.9 / 155.9 to 193.4 ps (C) | schematic, A |
| lock search against the settled loop (project row) | within 3 mV | -0.76 mV | -2.70 mV | -0.53 mV | -1.06 to -0.64 mV (C) | schematic, A |
| settle's starts from the settled voltage, above / below (project rows) | 27 to 33 mV | 29.2 / -30.8 mV | 24.7 / -44.0 mV | 29.6 / -30.4 mV | 28.9 to 30.2 / -31.0 to -29.8 mV | schematic, A |
| enable to first valid code | at most 2000 ns | 1056.5 ns | none in the 1.26 us window | 1046.2 ns | 1056.5 to 1097.1 ns | schematic, F |
| wrong codes with VALID high after enable (project row) | 0 | 0 | 9 | 0 | 0 to 1 | schematic, F |
| EN rising with REF low, RST_N high, wrong valid codes (project row, tt) | 0 | 0 (first code 1046.5 ns) | | | | schematic, F |
| EN cycled with RST_N high, rising again with REF high, wrong valid codes (project row, tt) | 0 | 0 (first code 1056.5 ns after the second enable) | | | | schematic, F |
| bias settling from EN and from a supply ramp | at most 1000 ns | 165.5 ns | 192.1 ns | 801.2 ns | 164.0 to 188.8 ns | schematic, B |
| final bias current (project row, 2.5 to 10 uA) | | 4.88 uA | 3.80 uA | 6.95 uA | 4.65 to 5.07 uA | schematic, B |
| pump buffer phase margin | at least 60 degrees | 87.5 degrees | 89.0 degrees | 86.3 degrees | | schematic, B |
| pump buffer tracking (project row) | at most 10 mV | 21.4 mV | 18.3 mV | 35.0 mV | | schematic, A |
| pump source to sink ratio, lowest (project row, at least 0.95) | | 0.965 | 0.966 | 0.924 | | schematic, A |
| pump UP and DN overlap (project row) | at most 150 ps | 193.9 ps | 308.8 ps | 134.4 ps | | schematic, A |
| free ring at VDD - 0.4 V (project row) | at least 500 MHz | 602.0 MHz | 422.7 MHz | 768.7 MHz | | schematic, A |
| free ring at 0.4 V / at VDD (project rows) | at most 320 / below 800 MHz | 150.7 / 604.9 MHz | 101.4 / 425.3 MHz | 243.6 / 771.5 MHz | | schematic, B |
| locked VCTRL from the nearer rail (project row) | at least 0.4 V | 0.713 V | 0.640 V | 0.586 V | | schematic, B |
| supply current with EN low (ff_hot) | at most 2 uA | | | 0.19 uA | | schematic, B |
| DNL of the timed model | at most 0.5 LSB | 0.125 LSB | 0.063 LSB | 0.125 LSB | | model, A |
| INL of the timed model | at most 1 LSB | 0.180 LSB | 0.117 LSB | 0.146 LSB | | model, A |
| model against transistors at the 64 centres | 64 | 64 | 57 | 39 | 64, 64, 64, 64, 1 (C) | model and schematic, A |
| jitter (stretch), estimate from .noise | at most 0.05 LSB | 0.040 LSB | 0.014 LSB | 0.094 LSB | | schematic, A |
| logic bench failures (model, Liberty delays) | 0 | 0 | | | | model and logic, A; listed misses in `benches/logic.tcl` |
| reset test, unknown outputs | 0 | 0 | | | | logic, A |
| routed logic, worst setup / hold slack (5 % derate) | at least 0 ns | -0.639 / 0.114 ns (slow and fast Liberty corners) | | | | OpenROAD flow of 2026-12-23 03:47 UTC (`tclsh scripts/flow.tcl`) |
| routed logic, route violations | 0 | 0 | | | | OpenROAD flow of 2026-12-23 03:47 UTC |
| extracted ring core at VCTRL = VDD - 0.4 V (`signoff/mdll_core.toml`) | at least 500 MHz | 200.9 MHz | 139.5 MHz | 260.0 MHz | | extracted core, A |

The power row is set at tt alone, and the power-down row at ff_hot alone; the other
corners are printed for information. The ff_hot figures of the convert bench moved
between the two runs (re-injection step 178.2 ps to 154.2 ps, lowest loop gain 0.319 to
0.255) because the lock search now makes three closed-loop passes. The planted faults
bias_no_startup (bias_start) and coarse_split (logic) are caught in run A; the model
fault tap_buffer_typo (tap 2's output stage typed l=0.8) gave DNL 0.75, 0.9375 and
0.5625 LSB at tt, ss_cold and ff_hot in `signoff sim` runs of the model bench on a
patched copy (2026-12-23), and all three faults are caught in run E. `doc/design_notes.rst` ('Integration error in
the re-injection step') compares the integration settings.

## Commands

Run the converter at typical and print its codes and figures:

    make convert

Run the tests, the whole sign-off of both configurations (`signoff/mdll_core.toml`, the
drawn core, and `signoff/tdc.toml`, the converter) and print the open items (this is what
CI runs):

    make test

Draw the core with Magic (`make layout`, also part of `make all`), and take the logic
through the OpenROAD flow to refresh the routed delays in `flow/routed_delays.txt`
(`make flow`). Draw the datasheet's plots from a whole sign-off run's records with gnuplot,
outside CI (`make plots RUN=build/signoff/tdc NAME="the run's name"`).

The project needs the `signoff` command of the chip image, with ngspice 45, Icarus
Verilog 13, Magic, OpenROAD with Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`), tclsh
with tcllib and the sky130A kit under `$PDK_ROOT`. signoff's last
line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

## Benches

Every bench instantiates `tdc` (or one block with its real load) and runs one ngspice
thread with fixed seeds. `convert`, `settle` and `model` are command benches
(`benches/lock_run.tcl`): open-loop runs of the free ring at 0.7 V and 0.9 V and up to
three secant steps estimate the control voltage for 400 MHz, up to three closed-loop
passes of six frames refine it, the model's block runs follow, and the bench's deck then
starts from it. The three benches of one corner or seed share one such lock search: the
first job to start runs it and the other two take its result
(`scripts/lock_share.tcl`). Each run is its own ngspice process, because d_cosim does
not survive a reset. The enable benches (startup and restart) cap the step at 20 ps,
convert and settle at 12.5 ps (`doc/design_notes.rst`, 'Run time'). Figures are computed
by the Tcl post scripts in `benches/post/` with the tested procedures of
`scripts/measure.tcl`.

| Bench | What it runs | Figures | Simulated time | ngspice analysis time of one job, tt / ss_cold |
|---|---|---|---|---|
| startup (`benches/enable_run.tcl`) | EN and RST_N rising with REF high, a stop in every frame, 1.26 us window; at tt without mismatch also, side by side, restart_ref_low (EN rising once with REF low, RST_N held high, 1.18 us) and restart_ref_high (EN on for ten frames with REF low, off for three, on again with REF high, RST_N held high, 1.47 us) | first_code_ns, bias_ns, valid_wrong, restart_ref_low_ and restart_ref_high_first_code_ns and _valid_wrong | 1.31 us (and 1.18 us and 1.47 us at tt) | 49.2 min with the restart decks (16.5 startup, 15.5 ref_low, 17.2 ref_high) / 15.1 min (F) |
| settle | the shared lock search, then 30 frames from 30 mV above and from 30 mV below the locked VCTRL, a stop in every frame, the two starts side by side | cycles, sign_changes, start_above_mv, start_below_mv, a, a_max | 2 x 0.65 us, and the lock search where it runs it | 40.1 / 39.5 min, both starts (F) |
| convert | the shared lock search, 4 frames from the locked VCTRL, then one stop at each code centre, k = 33 n mod 64, two stops a frame, codes read 10 ns after each stop | codes_right, reinjection_step_ps, power_mw, code_latency_ns, lock_error_mv, select margins, phase steps | 0.75 us, and the lock search of about 0.4 us where it runs it | 20.1 / 19.3 min, with the lock search that it ran for settle and model (F) |
| bias_start | bias with its loads, from EN rising and from a supply ramp | settle_ns, bias_ua | 12.6 us of a small circuit | under 1 s / under 1 s |
| cp_buffer | the pump's unity-gain buffer, loop broken in .ac, and its tracking with vtoi's currents switching | phase_margin_deg, tracking_mv | 3 x 100 ns | 26 / 24 s (F) |
| pump | the charge pump's source and sink over VCTRL, and UP and DN overlap | ratio_min, ratio_max, overlap_ps | short | 40 / 42 s (F) |
| ring_range | open-loop ring at the pump's lowest and highest VCTRL and at VDD, and the lock bracketed twice | f_low_mhz, f_high_mhz, f_vdd_mhz, vlock_headroom_v | 9 runs of 45 ns to 90 ns | 12.3 / 12.3 min (F) |
| powerdown | EN low with REF and STOP running, at ff_hot | idd_ua | 225 ns | 57 s at ff_hot (F) |
| model | the shared lock search and its block runs (the last closed-loop pass for the stage delays, the step and the logic clocks, and the arbiter search through the stop path), then the timed model swept 16 points to an LSB | dnl_lsb, inl_lsb, offset_lsb | none of its own where the convert or settle job of its corner or seed ran the search | no ngspice run of its own (F) |
| jitter | lock search, then one stage's .noise at its switching point over the ring node's slew, 64 transitions | rms_lsb, stage_jitter_fs, poly_share_pct, bias_share_pct, rms_bound_lsb | 3 to 5 runs of 45 ns, DC sweeps, two noise sweeps | 5.0 / 6.2 min (F) |
| logic | the real-number model and the logic in Icarus, 14 delay cases, 538 stops each | failures, latency_ns | 11 us a case | about 12 s for all cases |
| logic_reset | reset with the other pins unknown, released from EN and from RST_N, slow and fast | unknown_outputs | 1.2 us a run | under 1 s |
| flow | `rtl/tdc_logic.sv` through the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast corners with a 5 % derate | setup_slack_ns, hold_slack_ns, derate_pct, route_violations | | about 2.5 CPU min |
| core_ring (`signoff/mdll_core.toml`) | the extracted core running free at VCTRL = VDD - 0.4 V with vtoi, bias, the idle pump and the arbiters | f_high_mhz, step_spread_ps | 45 ns | seconds |

Times are the sum, over a job's ngspice runs, of the 'Total analysis time' that each run
prints (`rusage time`) in the clean-clone CI run of 2026-12-24 at commit 10944c8 (F),
which took 75.9 minutes on eight cores (61.9 for the spec part, 13.2 for the three
planted faults) and 503.6 CPU minutes of user time, over the budget of 240
(signoff_runtime in `signoff/pending`). ngspice's figure follows elapsed time: the
settle jobs run their two starts side by side, so that phase had sixteen processes on
eight cores, and ring_range and jitter ran alongside the start-up jobs, so these figures
overstate CPU time, and their sum (about 710 minutes) exceeds the user time. The
converter benches cost about 0.7 s of CPU a simulated ns at eight processes on eight
cores (923 devices, trapezoidal integration with a 12.5 ps step cap).

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the
  run that covers it.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/datasheet.rst`: the converter's reference manual for integration.
