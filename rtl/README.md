# amrpll logic

The logic runs on `ref_clk` (100 MHz) with the top module `amrpll_logic`. Only a 12-bit Gray counter (`amrpll_gray_counter`) runs on `fb_clk`. The reference domain samples it through two flops and turns the difference between successive samples into the number of feedback edges in each reference cycle. The sequencer, band search, gain measurement, lock detector, frequency monitor and registers all work on that number.

The first synchroniser flop is clocked on the falling edge of `ref_clk`. A locked loop puts the feedback edge on the rising edge, so sampling half a period away keeps the count steady while locked. The path from that flop to the second one has half a period for timing.

`rst_n` is asserted asynchronously and released on the second edge of each clock. The feedback domain stays in reset until `fb_clk` runs, which loses the first two feedback edges of a start. The band search waits 16 cycles before every count, so this does not matter.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| `ref_clk` | in | 1 | 100 MHz reference |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `fb_clk` | in | 1 | divided oscillator, 100 MHz at lock |
| `reg_addr` | in | 4 | register address |
| `reg_wdata` | in | 8 | write data |
| `reg_we` | in | 1 | write strobe, sampled on the rising edge of `ref_clk` |
| `reg_rdata` | out | 8 | read data, one cycle after the address |
| `locked` | out | 1 | lock qualified |
| `cal_done` | out | 1 | band search and gain measurement finished |
| `cal_fail` | out | 1 | kept band further off than the fail limit, or loop gain out of the trim's reach |
| `freq_alarm` | out | 1 | frequency monitor alarm |
| `band` | out | 4 | band code to the MIM bank, a higher code is a lower frequency |
| `bias_en` | out | 1 | bias enable |
| `vco_en` | out | 1 | oscillator enable |
| `vi_hold` | out | 1 | holds vi at vmid through the filter's hold gate |
| `cp_en` | out | 1 | enables the PFD and both pumps |
| `cp_trim` | out | 6 | current of both pumps and of the calibration leg, (24 + code)/54 of nominal, 30 is nominal |
| `kv_step` | out | 2 | calibration leg on vp, 01 sources, 10 sinks, 00 off |
| `duty_sel` | out | 4 | selection of the duty-cycle comparator (bit k drives `selk` of `duty_monitor`), changes only on a rising edge of `ref_clk` and no sooner than 1 ns after it |
| `duty_cmp` | in | 1 | decision of the duty-cycle comparator, latched on the rising edge of `ref_clk` |
| `duty_alarm` | out | 1 | duty-cycle monitor alarm |

## Sequence

After reset the sequencer enables the bias, waits 64 cycles, enables the oscillator and waits 64 more. It then holds vi (`vi_hold` high, `cp_en` low) and runs the band search, followed by the gain measurement on the kept band, which sets `cp_trim`. At the end it releases `vi_hold`, and one cycle later raises `cp_en`, so that the PFD starts from reset with vi already free. The sequencer then tracks the loop.

With re-search enabled, a fall of `locked` or a `freq_alarm` in tracking starts a new search and measurement. A restart written to the control register reruns both at any time after the oscillator is on. With manual band enabled, the search and the measurement are skipped and the manual band is applied at the release. Changing the manual band takes effect at the next restart. A search or a measurement that ends with `cal_fail` leaves vi held and the pumps off until a restart.

With the skip bit of TRIM_CONTROL set, the measurement is not run and `cp_trim` takes the manual code at the end of the search, or at the release with manual band. Without it, a manual band release keeps the code in use (30 after reset). `cal_done` rises at the end of the measurement, at the end of the search when it is skipped, and with `cal_fail` when the search fails.

| State code | State |
|---|---|
| 0 | off, right after reset |
| 1 | bias starting |
| 2 | oscillator starting |
| 3 | band search, vi held |
| 4 | vi released, pumps still off |
| 5 | tracking |
| 6 | calibration failed, vi held |
| 7 | gain measurement, vi held |

## Band search

The search is binary over the 4-bit code, from the most significant bit. Each step waits 16 cycles, then counts feedback edges over 256 reference cycles (one count is 0.39%). A count above 256 keeps the trial bit. The final code and the next higher code (14 and 15 when the final code is 15) are then each counted over 1,024 cycles (0.098% a count), and the one nearer 1,024 is kept. The lower code wins a tie. `cal_fail` is raised when the kept error exceeds the fail limit.

The default fail limit is 20 counts (2%). The main varactor reaches about 3% either side of vmid, and 1% is kept for drift. A band step of at most 1.5% leaves the best band within 0.75% plus one count, well under the limit. A search takes 3 + 4 × 273 + 2 × 1,041 = 3,177 cycles (31.8 us), where the 3 start it and each step ends with a cycle of decision.

## Gain measurement

The measurement runs on the kept band with vi held at vmid and the PFD in reset. It sets `cp_trim` to `TRIM_MEASURE_CODE` (32) and turns on the calibration leg, a copy of the proportional pump current at 1/40, which puts vp at vcm + Ip·R/40 and then at vcm − Ip·R/40. At each level it waits 256 cycles and then counts feedback edges over `CAL_WINDOW` (16,384) cycles. One 15-bit counter counts up at the source level and down at the sink level, so it ends on the signed difference, which is exact modulo 2^15. The leg is then turned off.

- The wait is much longer than vp needs (R·Cr is about 12 ns) and the three cycles of the edge sampler, because the step of `cp_trim` to the measuring code also moves the pump reference. It costs 1.4% of the measurement.
- The code is the number of thresholds `trim_threshold(0)` to `trim_threshold(62)` that the difference does not exceed. One comparator checks a threshold a cycle, 63 cycles in all, and a negative difference is below every threshold.
- A difference above `CAL_SATURATE_ABOVE` sets the saturated-low bit (code 0), and one below `CAL_SATURATE_BELOW` the saturated-high bit (code 63). Above `CAL_FAIL_ABOVE` or below `CAL_FAIL_BELOW`, which includes every negative difference, `cal_fail` is raised and vi stays held.
- The thresholds and bounds come from `amrpll_trim_table.svh`, which `model/trim_table.py` writes, and `code_for` there gives the same code and status. The file must not be edited by hand.

Each window reads its exact count rounded down or up, depending on the phase of the first feedback edge, so each level can read one count off.

The measurement takes 1 + 2 × (256 + 16,384) + 63 + 2 = 33,346 cycles from the end of the search to the release. The band search with the measurement takes 36,523 cycles (365.2 us), and vi is released 36,654 cycles (366.5 us) after `rst_n` rises. A restart during the measurement turns the leg off and leaves `cp_trim` at the measuring code until the next measurement or skip.

## Lock detector

The detector keeps a running count of feedback edges less reference edges. The count is held at zero while vi is held, so it starts from zero at the release.

- Lock is declared after 768 cycles (12 bins of 64) with the count within ±1. `locked` then rises 768 cycles (7.7 us) after the release of a clean start.
- A count of ±2 drops `locked`, clears the count and restarts the qualification at once, whether or not a search follows.
- When lock is declared the count is cleared. In lock, a count that stays off zero for 64 cycles drops `locked` the same way.

We added the last rule because the ±2 rule alone cannot see one slip. With the falling-edge sample the count sits at zero in lock, and one missing or extra feedback edge moves it to ±1 for good. Any open loop with a residual error also drops within 64 cycles of its first count of drift.

## Frequency monitor

The monitor sums feedback edges over a sliding window of 1,024 reference cycles held as 16 bins of 64. The window is updated at the end of each bin.

- `freq_alarm` is set when the sum differs from 1,024 by at least the threshold (default 3). It is cleared when the difference falls to the threshold less 3 or below, which for the default means a sum of exactly 1,024.
- The clear point sits three counts inside the threshold because edge jitter spreads the window of a steady frequency over two counts. With only two counts of hysteresis, an error of exactly two counts set and cleared the alarm again and again.
- A threshold below 3 leaves no clear band. The alarm then stays high once set, until vi is held for a new search or the logic is reset. A threshold of 0 sets it at the first bin update after the release.
- While vi is held, every bin holds 64 and `freq_alarm` is low. Counting starts at the release, so counts from the band search never reach the window.
- A 0.5% error reaches 3 counts within about 600 cycles. The bin update adds at most 64 cycles.

A bin saturates at 255, which a long pause of the reference can reach.

## Duty-cycle monitor

The analog cell `duty_monitor` low-passes each of the four outputs to its duty times VDD. One comparator, clocked by `ref_clk`, compares the selected output with a threshold from a resistor ladder. It is an auto-zeroed preamplifier followed by a latch, which stores its own offset on series capacitors in a reset phase of each reference cycle. The logic chooses the input with `duty_sel` and reads the decision on `duty_cmp`.

| `duty_sel` | Function |
|---|---|
| 1:0 | output: 0 `out_i_p`, 1 `out_i_n`, 2 `out_q_p`, 3 `out_q_n` |
| 2 | threshold: 0 high (VDD·0.52), 1 low (VDD·0.48) |
| 3 | swap: 0 puts the output on the + input, 1 the threshold |

The monitor runs while `locked` is high. It visits eight slots in order: output 0 at the high threshold, output 0 at the low one, output 1 at the high one, and so on to output 3 at the low one. A slot lasts 72 cycles, so a pass takes 576 cycles.

- The output and threshold change on the first cycle of the slot, and the monitor waits 8 cycles.
- It then takes 64 decisions. `duty_sel[3]` toggles every cycle, so 32 of them are swapped and 32 are plain, and the two halves are counted apart.
- A decision says beyond when `duty_cmp ^ duty_sel[3] ^ duty_sel[2]` is 1, which is above 52% at the high threshold and below 48% at the low one.
- A sum of 48 or more over both halves trips the slot.

A `duty_sel` set on one rising edge is sampled by the comparator on the next, and its decision is read on the one after. The logic therefore keeps each selection for a cycle and pairs it with the decision that arrives two edges after it was set. The counted decisions are the comparator samples 8 to 71 edges after the change of the slot. The last of them is read on the first edge of the next slot, where the count closes, so the settling of the next slot hides the latency.

The comparator decides on a rising edge with the selection of the cycle before, and its input switches open only after that edge. `duty_sel` must therefore change only on a rising edge of `ref_clk`, and no sooner than 1 ns after it. The SDC gives the ports a minimum output delay of -1.0 ns against `ref_clk`, so hold analysis asks for an arrival 1 ns after the edge and hold repair puts in the delay. `duty_sel` is decoded from flops on `ref_clk` alone (`locked` among them), so STA covers every change.

The auto-zero removes the comparator's offset, and the swap only checks it. Swapping does not cancel an offset. A noise-free comparator with a residual offset Vos gives opposite answers in the two halves for an output within Vos of the threshold, so such an output counts exactly 32 and does not trip, and the trip point moves outward by the size of Vos, whatever its sign. A 5% error lies 54 mV past its threshold, so it is beyond in both halves while the residual offset stays below that.

DUTY_CHECK keeps the plain count less the swapped count of the last completed slot, as a check of the auto-zero. It is 0 for every slot whose output is further than the residual offset from its threshold. With the offset Vos referred to the + input (the output's side when `duty_sel[3]` is 0), an output within Vos of the threshold reads +32 at the high threshold and -32 at the low one for a positive Vos, and the opposite for a negative one. A value between those means that the output crossed into or out of the band during the slot, or that the comparator is noisy there. The register is written on the first edge of the next slot, so each slot's value can be read during the 72 cycles of the slot after it.

`duty_alarm` rises at the end of a tripping slot. It falls at the end of the first whole pass in which no slot trips. DUTY_STATUS keeps the output and the sign of the last trip.

A 5% error is flagged within 624 cycles of its onset in the bench, whose low-pass follows the duty at once. The worst onset falls just after the 17th counted decision of its slot. That visit counts only 47 and the next one flags it, one pass later. The low-pass of the cell adds its own settling to this.

When `locked` falls, `duty_sel` is 0 and `duty_alarm` is low at once. The counts are cleared on the next edge and the monitor starts again from slot 0 when lock returns. The output and sign of the last trip, and DUTY_CHECK, are kept.

## Registers

Unlisted addresses read as zero. Control bits are cleared by reset.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CONTROL | read/write | 0: re-search enable (0 after reset), 1: manual band enable, 2: restart (write 1, reads 0) |
| 0x1 | MANUAL_BAND | read/write | 3:0 band used when manual band is enabled |
| 0x2 | STATUS | read, bit 4 write 1 to clear | 0: `locked`, 1: `cal_done`, 2: `cal_fail`, 3: `freq_alarm`, 4: alarm sticky, 7:5: state code |
| 0x3 | THRESHOLD | read/write | monitor threshold in counts of 1,024, default 3 |
| 0x4 | MONITOR | read | last window sum less 1,024, signed, saturated at -128 and 127 |
| 0x5 | FAIL_LIMIT | read/write | largest kept error in counts of 1,024, default 20 |
| 0x6 | KEPT_BAND | read | 3:0 band kept by the last search, 7: kept band runs fast |
| 0x7 | CAL_ERROR | read | error of the kept band in counts of 1,024, saturated at 255 |
| 0x8 | GAIN_LOW | read | 7:0 of the last measured count difference |
| 0x9 | GAIN_HIGH | read | 14:8 of the difference as read with GAIN_LOW, bit 7 repeats the sign |
| 0xA | TRIM | read | 5:0 `cp_trim` in use, 6: saturated low, 7: saturated high |
| 0xB | TRIM_CONTROL | read/write | 5:0 manual code (30 after reset), 6: skip the measurement |
| 0xC | DUTY_STATUS | read, bit 7 write 1 to clear | 1:0 output of the last tripped slot (0 after reset), 2: sign of that trip (1 above 52%, 0 below 48%), 3: `duty_alarm`, 4: monitor running (`locked`), 6:5 read 0, 7: duty sticky |
| 0xD | DUTY_CHECK | read | plain less swapped decisions beyond in the last completed slot, signed, -32 to +32 (0 after reset) |

The alarm sticky bit is set while `freq_alarm` is high and holds until a write of 1 to STATUS bit 4 clears it. A clear written while the alarm is still high has no effect.

GAIN_LOW must be read first. The high byte is copied on every cycle that addresses GAIN_LOW, and GAIN_HIGH returns the copy, so the two reads form one signed 16-bit value even if a measurement ends between them. The difference is 0 until the first measurement, and a skipped measurement leaves it unchanged. A skip clears both saturation bits.

The duty sticky bit works like the alarm sticky bit of STATUS. It is set while `duty_alarm` is high and holds until a write of 1 to DUTY_STATUS bit 7 clears it. A clear written while `duty_alarm` is high has no effect. The output and sign bits change only when a slot trips.

## Checks

Icarus 13 (`iverilog -g2012 -I rtl`) and Yosys with its built-in `read_slang` both read the sources. Icarus needs the include path for `amrpll_trim_table.svh` (or `-grelative-include`), while slang finds it beside the including file:

```
yosys -p "read_slang rtl/*.sv --top amrpll_logic; synth -top amrpll_logic"
```

The `logic` bench (`benches/logic.py`) runs the reset test and the cocotb cases around the loop model. A behavioural model of the duty-cycle comparator answers on every reference edge for the `duty_sel` that the pins held just before it, which is the selection set on the previous edge. It holds the duty of each output as a number, and each case sets the duties and the comparator's residual offset. To catch a logic that counts too early, a decision sampled fewer than 8 edges after a change of output or threshold is returned as beyond. The testbench top counts every change of `duty_sel` out of reset that does not fall in the time step of a rising edge of `ref_clk`, and a case fails when that count is not zero, so the timing of `duty_sel` rests on STA alone. The case `duty_check_halves` sets a residual offset larger than the distance of two outputs from their thresholds and compares DUTY_CHECK of each slot with the difference that the comparator model gives. While vi is held and the pumps are off, the testbench top `logic_top` generates both clocks itself at the frequency of the band and the leg, and the loop model takes over again at the release, which keeps the 33,000 cycles of each measurement out of Python.
