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
| VALID | output | high while CODE holds a conversion of the current or previous period, low for 64 periods after reset and after a period without a stop |

Code k holds for a stop between k x 312.5 ps and (k + 1) x 312.5 ps after REF, both at
their 50 % crossing at the pins.

## Results

RESULTS_TABLE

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

BENCH_TABLE

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the
  run that covers it.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
