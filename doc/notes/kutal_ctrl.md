# Control port (kutal_ctrl)

kutal_ctrl is the LNA's serial control port. It holds the 3-bit bias trim code that drives trim2,
trim1 and trim0 of kutal_lna and returns to code 100 on reset. It is synthesisable SystemVerilog
(rtl/kutal_ctrl.sv) of 18 flip-flops.

## Frame

The port is SPI mode 0. sclk idles low, sdi is sampled on each sclk rising edge while csb is low,
and a frame is 8 bits, MSB first. Bits 2 to 0 are the new trim2 to trim0; bits 7 to 3 are reserved
and must be written 0. The code is written on the rising edge of csb, and only when exactly eight
sclk rising edges came since csb fell. A frame with no sclk edge, with fewer than eight or with more
than eight keeps the old code. sclk edges while csb is high are ignored.

sdo returns the previous frame, MSB first. It changes on sclk falling edges, so the master samples
it on the next rising edge. After a reset it is 0.

rst_n is asynchronous and active low. It sets the code to 100 at once and clears the shift register
and sdo. A frame during which rst_n was low never writes, even if its remaining edges bring the count
to eight.

| signal | direction | description |
|---|---|---|
| sclk | in | serial clock, 50 MHz at most |
| sdi | in | serial data, sampled on sclk rising |
| csb | in | frame select, active low; the code is written on its rising edge |
| rst_n | in | asynchronous reset, active low |
| sdo | out | previous frame, changing on sclk falling |
| trim[2:0] | out | trim code to kutal_lna, 100 after reset |

csb must fall at least half an sclk period before the first rising edge and rise at least half a
period after the last one. rst_n is released while csb is high.

## Frame detection

csb clocks two registers: frame_toggle on its falling edge and the trim register on its rising edge.
The sclk domain counts the frame's edges into a 4-bit count that saturates at 9 (too many), and
marks the first edge of a frame by copying frame_toggle into seen_toggle. frame_toggle is set to the
inverse of seen_toggle, not toggled on its own, because a zero-clock frame would otherwise leave the
two unequal and hide the start of the next frame (the first cut did this; see the design failures).
A write needs seen_toggle equal to frame_toggle, so a zero-clock frame, whose csb fall is never seen
by an sclk edge, writes nothing. Reset leaves the count at 9, so a frame cut by a reset cannot
reach eight. No register has an asynchronous clear from csb, so every path between the two clocks is
an ordinary timed path.

## Verification

`benches/ctrl.sh` runs the self-checking testbench tb/kutal_ctrl_tb.sv in Icarus 13 and Verilator 5
and the reset test tb/kutal_ctrl_reset_tb.sv in Icarus. The testbench drives the port at 50 MHz into
kutal_lna_model and checks:

- whole frames writing all eight codes in the order 101, 010, 111, 000, 011, 110, 001, 100, so that
  a reversed or swapped bit order fails;
- zero-clock frames (also before a whole frame, and between two short frames), 1- and 7-edge frames,
  9- and 16-edge frames, and sclk toggling while csb is high, none of which may write;
- resets after 4 of 8 edges, before the first edge and after 4 of 12 edges, which return the code to
  100 within 1 ns and never write;
- sdo returning the previous whole frame;
- the model's 400 MHz gain at each written code against the model's own TRIMk_DB parameters within
  0.05 dB (a 1 mV tone correlated over 200 cycles), and rising with the code.

The reset test makes 412 checks that sdo and trim are neither X nor Z, at reset, while it is held,
after release and through frames, for a reset with idle inputs and one inside a frame. The bench
prints `failures` (both simulators added) and `reset_unknowns`, the figures of the rows ctrl_bench and
ctrl_reset. The planted fault tests/faults/trim_reversed.patch reverses the trim bits and the bench
counts 52 failures.

## Flow

`flow/run.sh` takes rtl/kutal_ctrl.sv through the stock OpenROAD flow of the ihp-sg13g2 platform
(flow/config.mk, 20 % core utilisation, corners slow and fast) with the constraints of
flow/kutal_ctrl.sdc: sclk at 50 MHz, csb as a second clock whose falling edge comes half an sclk
period before the first rising edge and whose rising edge half a period after the eighth, sdi and sdo
against sclk, rst_n against csb (recovery and removal timed), and a derate of 0.95 early and 1.05
late. The trim outputs have no output delay, because they are static levels to the LNA's bias.
The script prints the worst setup and hold slack over both corners from the flow's final report
and the violations left after detailed routing, the figures of the rows flow_setup, flow_hold and
flow_drc. A run takes about 1.5 minutes on two cores.
