# rtl: the wake-up sequencer

- `wake_seq.sv`: `wake_seq (clk, rst_n, en, run, ready)`, parameter `N = 32`. Two-flop synchroniser on EN;
  run = synchronised EN; ready N clock cycles after run rises; EN low (synchronised) clears run, ready and
  the count on one clock edge; rst_n clears every flop asynchronously. READY follows EN by at most
  3 + N = 35 cycles of the 4 MHz clock (8.75 us); the third cycle is a setup miss at the first flop.
- `wake_seq_cosim.sv`: the same with one input and one output vector, for ngspice's d_cosim with Icarus:
  `i = {rst_n, en, clk}`, `o = {ready, run}`. d_cosim puts the first node it lists on the most
  significant bit, so the a-device is written `a<name> [rst_n en clk] [ready run] <model>`.

## Build (from the repository root)

```
mkdir -p build/rtl
iverilog -g2012 -Wall -s wake_seq_cosim -o build/rtl/wake_seq_cosim.vvp rtl/wake_seq.sv rtl/wake_seq_cosim.sv
```

A deck loads the compiled design with

```
.model seq d_cosim simulation="ivlng" sim_args=["build/rtl/wake_seq_cosim.vvp"]
```

`simulation="ivlng"` names ngspice's Icarus shim (`/usr/local/lib/ngspice/ivlng.so`). The shim opens
Icarus' simulation engine `libvvp` (here `/usr/local/lib/ngspice/libvvp.so`, Icarus 13 built with
`--enable-libvvp`), loads the VPI module `/usr/local/lib/ngspice/ivlng.vpi`, and runs the `.vvp` file named
first in `sim_args`. That path is resolved against ngspice's working directory. Both files carry a
`timescale`, which d_cosim needs to map Verilog time to SPICE time.

Feed the bench's analog clock, EN and rst_n through `adc_bridge`s with `in_low = in_high = VDDL/2`.
An `adc_bridge` with two thresholds puts out an unknown state between them. A clock that goes 0 -> x -> 1
has two rising edges in Verilog, so each real clock edge would advance the counter twice.
