# RTL word source

The lane's data starts in two small RTL blocks. `prbs_gen` makes 32 bits of PRBS in every 125 MHz
cycle, and `ser32to16` hands them to the CMOS serialiser tree as 16-bit words at 250 MHz. `lane_word`
ties the two together with PRBS7 selected, and it is the module that ngspice runs through d_cosim in
the block bench and in the lane.

Serial order is the same everywhere: bit 0 of a word is sent first. In 250 MHz cycle n, bit i of
`data` is serial bit 16n + i, so a 125 MHz word goes out as `word[15:0]` followed by `word[31:16]`.

## Pattern generator (prbs_gen)

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | 125 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low, loads the seed |
| enable | in | 1 | synchronous enable, the word holds while low |
| mode | in | 2 | pattern select, see below |
| word | out | 32 | next 32 serial bits, `word[0]` first |

| mode | pattern | recurrence |
|---|---|---|
| 0 | PRBS7, x^7 + x^6 + 1 | b[n] = b[n-6] xor b[n-7] |
| 1 | PRBS15, x^15 + x^14 + 1 | b[n] = b[n-14] xor b[n-15] |
| 2, 3 | PRBS31, x^31 + x^28 + 1 | b[n] = b[n-28] xor b[n-31] |

The polynomial terms name the register stages that are XORed into the feedback, as usual for test
patterns. The word register is also the LFSR state. Its upper 31 bits are the latest bits sent, and
the next word is found by running the serial recurrence 32 times on them in one combinational
function, which synthesises to a flat XOR network.

Reset loads all ones. The register then reads 0xFFFFFFFF, and the pattern continues as if ones had
been sent before it. For PRBS7 the first words after reset are 0x4F143040 and 0x70BE5734, so the
line starts 000000 1 00000 11 0000 1.

Mode can change while the generator runs, and the new pattern continues from the bits already sent.
The window that the new pattern reads can then be all zero, because PRBS15 and PRBS31 contain runs
of 14 and 30 zeros, and the register would lock. In that case the next word starts again from ones,
as after reset. None of the three patterns can reach that state by itself.

The Python reference `tellen/prbs.py` uses the same convention. `prbs_bits(order, count)` gives the
serial bits after a reset, and `prbs_words(order, count, width)` packs them as `prbs_gen` (width 32)
or `lane_word` (width 16) presents them.

## 32:16 stage (ser32to16)

| port | dir | width | function |
|---|---|---|---|
| clk250 | in | 1 | 250 MHz clock (CK250 from the divider) |
| clk125 | in | 1 | 125 MHz clock (CK125, CK250 divided by two) |
| rst_n | in | 1 | asynchronous reset, active low |
| word | in | 32 | word from `prbs_gen`, held for one 125 MHz cycle |
| data | out | 16 | lane word, `word[15:0]` then `word[31:16]` |

Both clocks come from the transistor divider, and the CK125 rising edge follows a CK250 rising edge
by the divider's delay. We take the whole 125 MHz word on the CK250 rising edge in the middle of the
125 MHz cycle, send its lower half at once and its upper half one cycle later. To find that edge a
flop samples `clk125` as data on the falling edge of `clk250`. The sample is good for any divider
delay that keeps the CK125 edges a setup and hold time away from the CK250 falling edges, and a delay
of 0.3 ns leaves 1.7 ns on each side. The word then has close to 4 ns to settle before it is taken.

The sample is retimed on the next rising edge, inverted, and `load` comes from that flop. `load`
drives the selects of all 32 flops, so it is given a whole CK250 cycle where a load taken straight
from the falling-edge sample had half of one. The inverted sample from one 125 MHz half-cycle earlier
is the same bit, so every word is taken on the same edge as before and the stage's latency is
unchanged. PRBS therefore reaches the pads on the same CK250 edges as before. The two phase flops
have no reset and follow the clocks while the reset is held. A reset `load` would be low at the
first rising edge after the release and would drop the first word whenever that edge is a load edge.
`tests/test_ser32to16.py` runs the stage beside its earlier form (kept in
`tests/cases/rtl/ser32to16_reference.sv`) on 400 random words (seed 32016) at CK125 lags of 0.12 and
0.3 ns, from the reset release on, and no CK250 cycle differed in its run on commit 53d6e4d.

We did not use a toggle in the CK250 domain in place of CK125. Its phase would depend on how the
logic reset and the divider reset are released against each other, while the sampled CK125 follows
the real clock whatever the reset order.

## Co-simulated top (lane_word)

| port | dir | width | function |
|---|---|---|---|
| clk250 | in | 1 | CK250 |
| clk125 | in | 1 | CK125 |
| rst_n | in | 1 | asynchronous reset, active low |
| data | out | 16 | lane word to the 16:8 stage |

`lane_word` runs `prbs_gen` with mode 0 and enable high. The reset is applied at once and released
through two flops in each clock domain. After the release `data` shows 0x0000 for a few cycles, then
the two halves of the seed word (0xFFFF, 0xFFFF), then PRBS7 starting with 0x3040, 0x4F14.

## Co-simulation set-up

The Icarus image is compiled from the repository root with

```
iverilog -g2012 -s lane_word -o build/rtl/lane_word.vvp rtl/prbs.sv rtl/ser32to16.sv rtl/lane_word.sv
```

This must be Icarus 13 (`/usr/local/bin/iverilog` here), matching the libvvp that ivlng loads. An
image from the Debian Icarus 12 in `/usr/bin` stops ngspice with a version error.

The d_cosim instance takes the input ports in module order and each vector port MSB first:

```
alane [ck250_d ck125_d rst_d] [data15_d data14_d ... data0_d] lane
.model lane d_cosim simulation="ivlng" sim_args=["../../../rtl/lane_word.vvp"] delay=300p
```

| element | setting | reason |
|---|---|---|
| adc_bridge | threshold vdd/2, rise and fall delay 1 ps | clock edges reach the RTL where the kit buffer crosses half supply |
| d_cosim | delay 300 ps | stands for the flop clock-to-output that the zero-delay RTL lacks |
| dac_bridge | 0 to vdd, t_rise = t_fall = 100 ps | drives the kit output buffers with a real edge |
| tran | maximum step 10 ps | adc_bridge adds up to one time step of jitter |

Two things can go wrong without an error. ngspice lowercases every model line, quoted strings
included, so an absolute image path fails wherever the repository path has capitals. The bench
therefore gives the image relative to its run folder (`build/blocksim/word_tb/CORNER`), and a deck
run from another folder needs its own relative path. A missing image only gives a warning about mismatched port
counts, and the outputs then stay low. The bench check below catches that as word errors.

## Block bench

`benches/blocks/word_tb.sp` drives CK250, CK125 (200 ps after every second CK250 rising edge) and
the reset from pulse sources with 100 ps edges through 100 ohm into kit `clkbuf_2` and `buf_2`
cells, whose outputs go through the adc_bridge into d_cosim. The 16 dac_bridge outputs drive kit
`buf_2` cells, each loaded with a kit `inv_1` in place of the 16:8 mux input and 5 fF of estimated
wire load. The reset is released at 21.3 ns and the run lasts 226 ns.

After the run, `benches/blocks/word_check.py` reads the buffer outputs, samples them 2 ns after each
of the 50 CK250 rising edges that follow the reset release, and compares the words with
`prbs_words(7, ..., 16)`. The comparison starts at the first word equal to 0x3040, which must come
within 8 cycles, and every word before it must be 0x0000 or 0xFFFF. It prints the words seen and
expected, the first PRBS cycle, the clock-to-data delay at the buffer outputs and `word_errors`.

## Results

All from `scripts/blocksim.sh benches/blocks/word_tb.sp tt` with the image compiled as above.

| figure | value |
|---|---|
| word_errors | 0 |
| words compared | 45 |
| first PRBS word | cycle 5 after the reset release (0 is the first) |
| CK250 buffer output to data buffer output, half supply | 450 to 471 ps |
| run time | about 25 s |

The clock-to-data figure includes the 300 ps d_cosim delay. The bench was run at tt only.

## Tests and lint

`python3 -m pytest tests/test_prbs.py` checks the reference against the sequence properties (period
127 with 64 ones for PRBS7, period 32767 for PRBS15, longest runs), against leading bits worked out
by hand from each recurrence, and against Icarus runs. These cover `prbs_gen` for 20 words in each of
the four modes followed by a held word, 20000 cycles of `prbs_gen` with random mode changes (checked
word by word, 15 of them reaching the lock-up reload), and `lane_word` with the CK125 edge 0, 0.3,
1.5, 2.5 and 3.7 ns after the CK250 edge. A missing `iverilog` or `vvp` fails these tests.

```
verilator --lint-only -Wall --top-module lane_word rtl/*.sv
yosys -p "read_slang rtl/*.sv; synth -top lane_word"
```

Both are clean. `rtl/prbs.sv` turns off Verilator's file name warning, because the file is named
after the block and the module is `prbs_gen`. Synthesis of `lane_word` gives 69 flops in 130
generic cells.
