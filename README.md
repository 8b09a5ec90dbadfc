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
| REF | input | 50 MHz reference, its rising edge is time zero |
| STOP | input | its rising edge is measured, at most one per period and 5 ns or more after the previous one |
| CODE[5:0] | output | code of the last conversion, presented within 5 ns of the stop |
| VALID | output | high while CODE holds a conversion of the current or previous period, low for 48 periods after reset and after a period without a stop |

Code k holds for a stop between k x 312.5 ps and (k + 1) x 312.5 ps after REF, both at
their 50 % crossing at the pins.

## Results

Schematic figures (no layout is drawn yet). Convert, settle, bias start-up, the pump
buffer and power are from the CI command `make test` (`signoff run signoff/tdc.toml`)
on 2026-12-21 at commit 01bf470. In that run the start-up and power-down benches stopped
at 45 ns with a 10 ps step limit, so their figures are from the earlier whole run at
commit 45ac12f with a 20 ps step, which the benches use again. All runs used ngspice 45
on sky130A. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V,
85 C), and the mismatch rows use five fixed seeds at tt. Rows that miss their limit, or
that a run could not measure, are listed in `signoff/pending` with their best figure.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch (5 seeds) | Source |
|---|---|---|---|---|---|---|
| codes at the 64 centres | 64 | 64 | no value (run stops) | 64 | 58 to 64, one seed no value | schematic |
| re-injection step | at most 78 ps | 97.5 ps | no value | 123 ps | 112 to 245 ps | schematic |
| settle cycles from 30 mV | at most 30 | 8 | 31 (not settled) | 7 | 9 to 31 | schematic |
| sign changes while settling | at most 1 | 2 | 1 | 2 | 1 to 2 | schematic |
| enable to first valid code | at most 2000 ns | 992 ns | not met (see pending) | 992 ns | 992 ns, not met at one seed | schematic |
| bias start-up (2 %) | at most 1000 ns | 39.9 ns | 45.6 ns | 36.3 ns | 38.6 to 43.6 ns | schematic |
| pump buffer phase margin | at least 60 degrees | 91.6 | 91.7 | 91.6 | | schematic |
| power, converting every period | at most 1.0 mW | 0.651 mW | | | | schematic |
| power-down current | at most 2 uA | | | 0.137 uA | | schematic |
| DNL, INL, model agreement | | not built | | | | model |
| jitter (stretch) | at most 0.05 LSB | not built | | | | estimate |

The convert run at tt also prints the select margins (178 ps before the injected edge,
161 ps after it) and the phase steps (308 ps to 317 ps), so the select timing and the
phase loads hold at tt.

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
(`benches/lock_run.tcl`): two open-loop runs at 0.8 V and 1.1 V find the control
voltage for 400 MHz, and the closed-loop runs then start in reset from it. Each run is
its own ngspice process, because d_cosim does not survive a reset. Figures are computed
by the Tcl post scripts in `benches/post/` from the data that each deck writes, with the
tested procedures of `scripts/measure.tcl`.

| Bench | What it runs | Figures | CPU time at tt |
|---|---|---|---|
| convert | 6 settling frames from the locked VCTRL, then one stop at each code centre, k = 27 n mod 64 | codes_right, reinjection_step_ps, power_mw, select margins, phase steps, stop clock offset | about 17 min |
| settle | 30 frames from 30 mV above and 30 frames from 30 mV below the locked VCTRL | cycles, sign_changes | about 16 min |
| startup | EN rising with REF high (RST_N tied to EN), then EN cycled with RST_N held high and REF low, a stop in every frame | first_code_ns, bias_ns, valid_wrong | about 27 min |
| bias_start | bias with its loads, from EN rising and from a 10 us supply ramp | settle_ns, bias_ua | under 1 min |
| cp_buffer | the pump's unity-gain buffer, loop broken in .ac at three VCTRL values | phase_margin_deg, unity_mhz | under 1 min |
| powerdown | EN low with REF and STOP running, current averaged over ten periods | idd_ua | about 2 min |

The CPU times are from single runs at tt on this machine with other runs sharing its
eight cores. The whole sign-off run at commit 45ac12f took 58 minutes on eight cores.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the
  run that covers it.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
