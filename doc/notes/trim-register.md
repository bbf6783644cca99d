# Trim register

lna_ctrl holds the production trim of the amplifier: the 4-bit bias code of the stage-1 trim DAC
in lna_bias and the 3-bit code of the stage-1 cap bank. It is a 7-bit serial shift register and
a 7-bit holding register in kit standard cells, written in `rtl/lna_ctrl.sv`.

| Port | Direction | Function |
|---|---|---|
| clk | in | Clock, rising edge, 20 ns period in the flow |
| rst_n | in | Asynchronous reset, active low |
| sdi | in | Serial data, most significant bit first |
| load | in | Copies the shift register to the codes at the next rising edge |
| sdo | out | Far end of the shift register, for a chain of registers |
| bias_code[3:0] | out | Bias trim code |
| cap_code[2:0] | out | Cap-bank code |

| Register | Width | Reset value | Written |
|---|---|---|---|
| shift | 7 | 0 | every rising edge with load low |
| bias_code | 4 | 8 | rising edge with load high, from the four oldest bits of shift |
| cap_code | 3 | 4 | rising edge with load high, from the three newest bits of shift |

## Operation

A word is written as seven clock cycles with load low, bias_code[3] first and cap_code[0] last,
followed by one cycle with load high. The shift register holds still while load is high, so a
long load pulse or back-to-back loads copy the same word again. sdo is the oldest bit in the
shift register. In a chain, the word for the far register is sent first and one load updates
every register at once.

The reset clears the shift register and puts both codes at mid-scale, so the amplifier starts
from the untrimmed bias and cap setting until a trim word is loaded.

## Verification

Both testbenches run in Icarus (`python3 -m closematch.logic`, the logic bench).

- `benches/logic/lna_ctrl_tb.sv` drives two registers in a chain and compares both sets of
  outputs and both sdo pins with a queue model of the 14-bit stream every cycle. The stimulus
  comes from a fixed seed and contains a known word, back-to-back loads, loads raised after 1 to
  6 bits, resets asserted between clock edges in mid-shift, shifts of 100 to 150 bits and 6,000
  random cycles. Inputs change 7 ns after the rising edge and outputs are compared 3 ns after it.
- `benches/logic/lna_ctrl_reset_tb.sv` starts with X on every input including the clock,
  asserts reset, runs the clock in reset with sdi and load still X, then releases reset and
  shifts and loads. It counts every output bit that is X or Z at 17 points.

We also ran the testbench on eight hand-made mutations of the RTL (reversed reset codes, wrong
sdo tap, LSB-first shifting, shifting during load, synchronous reset, shift register not reset,
load off by one bit). Each gave failures above 0, and the two reset mutations of the shift
register also gave unknown outputs. The planted fault `tests/faults/ctrl_reset.patch` reverses
the bits of the bias reset code. The logic bench on a patched copy of this tree gives 716
failures.

## Flow

`python3 -m closematch.flow run` (the flow bench) runs the kit's stock OpenROAD flow through
`flow/run.sh` with `flow/config.mk` and `flow/constraint.sdc`. The settings that differ from the
platform's are:

- slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners from the PDK, repaired
  together, with a hold margin of 0.1 ns
- a 5 % timing derate, clock uncertainty of 0.2 ns for setup and 0.05 ns for hold, 4 ns input
  and output delays, inputs driven by sg13g2_buf_4 and 20 fF output loads in the SDC
- clock-tree clusters of 8 sinks and a buffer distance of 100 um, because the Liberty fanout
  limit of 8 binds the tree
- routing tracks at 0.48 um by 0.42 um on Metal1 to Metal5 and a global-route layer adjustment
  of 0.3
- fill cells without the decap cells
- a core margin of 22 um, because with the platform's 17.5 um a Metal3 pin next to the supply
  ring's via stacks left two spacing violations that the router could not clear
- at most 20 detailed-route iterations and 2 threads

The figures are then taken from the routed design. `flow/timing.tcl` loads `6_final.odb` with
both corners and the extracted SPEF, writes the worst setup and hold path of each corner and
counts antenna violations. The DRC markers come from the detailed router's report, which must
agree with the router's log. A missing or unparsed report stops the bench with an error.

`make ctrl` runs the synthesis step of the same flow alone and writes the netlist to
`build/lna_ctrl/lna_ctrl.v`, after checking that every cell is in the kit's standard-cell SPICE
library. The macro top is built from this netlist.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Setup slack (ns) | 14.90 | 15.43 | at least 0 |
| Hold slack (ns) | 0.38 | 0.13 | at least 0 |

The routed design has no DRC marker and no antenna violation. These figures come from
`signoff sim signoff/closematch_lna.toml flow --corner typical` on this tree, which took 56 s.
Synthesis gives 34 cells (14 flip-flops). The routed design holds 49 cells without fill,
because the flow adds 11 port buffers, 3 clock buffers and 3 buffers from placement repair,
removes the two buffers that synthesis put on load, and adds no hold cells.
