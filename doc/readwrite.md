# Read and write on the extracted macro

The pattern bench writes every word of colbuf16x12 and reads it back on signoff's own extraction of the macro, at the ten corner temperatures of the specification's rows 1, 2 and 5. It gives the figures `bit_errors`, `clk_to_q_ns` and `bl_split_mv`. With the sizes of commit 9587dcb the macro reads and writes right at tt and 0 C and at ff, and fails at the seven other corner temperatures. The figures below are the reason, and issue 15 sizes the timed lines on their extracted loads.

## Pattern

A pattern is a text file under tests/cases/patterns with one operation a line (`idle`, `write ADDRESS DATA` with the data in hex, or `read ADDRESS`). `mim::pattern::deck` turns it into the sources of the deck, and `make decks` writes bench/pattern.sp from tests/cases/patterns/main.pat. The deck is committed, and tests/pattern.test holds it equal to the generator's output.

The main pattern has 39 cycles:

| cycles | operations | what it shows |
|---|---|---|
| 0, 1 | idle | the pulse latch clears itself after power-up |
| 2 to 17 | write words 0 to 15 | every word written, with data such as 000, fff, 555 and aaa |
| 18 to 33 | read words 0 to 15 | every Q bit rises and falls at least once |
| 34 to 36 | read 1 (fff), write 000 to word 2, read 2 | Q holds fff through a write of the opposite data to another word (DR-1) |
| 37, 38 | write a5a to word 5, read 5 | a read right after a write of the same word |

CLK runs at 130 MHz with 100 ps edges and a 50 % duty cycle. It rises at (n + 1/2) T and falls at n T, and the inputs of cycle n change with the falling edge before it, with edges of 100 ps. Each Q carries 10 fF. The run ends 50 ps after the sample of the last cycle, at 303.8 ns.

## Measurements

ngspice keeps only CLK, Q, the sense amplifier nodes and the read chain (LCLK, p_b, WLEN, the 16 word lines, DONE and SAE), and writes them with `wrdata`. bench/pattern_post.tcl reads them with `mim::pattern::post` and the pattern file, and prints:

| figure | meaning |
|---|---|
| `bit_errors` | Q bits wrong 100 ps before each rising edge. After a read Q must hold the word read, after a write or an idle cycle the last word read. A bit is right only within 10 % of VDD of its rail, so a Q that has not settled counts as wrong. Cycles before the first read are not counted |
| `clk_to_q_ns` | the greatest time from CLK's rise at 50 % to the last 50 % crossing of a Q bit in the same cycle, over every cycle and bit. It is left out when a change of Q that was due did not come within its cycle |
| `late_q_changes`, `clk_to_q_seen_ns` | the count of such missing changes, and the greatest CLK to Q of the changes that did come |
| `clk_to_q_stages_ns` | the same read timed stage by stage: LCLK rising, p_b falling, WLEN rising, the selected word line rising, DONE rising, SAE rising, each the first crossing after the one before, and Q's last crossing |
| `bl_split_mv` | the least of SAO minus SAOB when SAE rises through 50 %, over every read and column, signed so that it is positive when it points to the word read. It is left out when SAE does not rise in some read |
| `reads_without_sae`, `bl_split_seen_mv` | the count of such reads, and the least split of the others |
| `wl_end_margin_ns` | the least time from the selected word line falling through 50 % to CLK falling through 50 % in the same cycle, over every read and write, positive when the word line falls first. It is left out when a word line does not rise and fall within its cycle |
| `wl_end_margin_seen_ns` | the least margin of the accesses whose word line did fall |

The two CLK to Q figures come from the same crossings by two routes, and the post refuses a run in which they differ by more than 1 ps, so a wrong edge or window in either shows. tests/pattern.test runs the post on waveforms drawn with known edges, and holds each figure to the drawn value.

## Results

From run P (section Cost) on the extracted macro of commit 9587dcb. A figure in parentheses is the `_seen` figure of a run whose own figure is left out. Issue 15 changed the control block and the replica, and the same pattern now gives no wrong bit at seven corner temperatures and 11, 80 and 128 wrong bits at ss 0 C, ss 85 C and sf 0 C (run W of the Run budget note, Control block note, section Stage tables). The rest of this section is the design of 9587dcb.

| corner, temperature | bit errors | CLK to Q (ns) | late Q changes | least split (mV) | reads without SAE |
|---|---|---|---|---|---|
| tt, 0 C | 0 | 3.452 | 0 | 480.7 | 0 |
| tt, 85 C | 71 | (3.675) | 71 | (-491.1) | 2 |
| ss, 0 C | 90 | (4.606) | 90 | (-504.1) | 2 |
| ss, 85 C | 114 | (4.516) | 112 | (-517.2) | 8 |
| ff, 0 C | 0 | 2.823 | 0 | 468.4 | 0 |
| ff, 85 C | 0 | 3.071 | 0 | 438.6 | 0 |
| sf, 0 C | 8 | (4.808) | 4 | -0.7 | 0 |
| sf, 85 C | 90 | (3.803) | 90 | (-520.0) | 2 |
| fs, 0 C | 90 | (3.493) | 90 | (-435.8) | 2 |
| fs, 85 C | 137 | (3.812) | 125 | (-394.1) | 8 |

Row 1 (no wrong bit) is met at tt 0 C, ff 0 C and ff 85 C only. Row 2 (3.5 ns at ss and 85 C) has no figure, because 112 changes of Q did not come at all, and the reads that did come took up to 4.516 ns. At tt 0 C and at ff, where every read is right, the least split is 439 to 481 mV, about twice the ceiling of 250 mV that the replica aims for (DR-15). Where a read returns wrong data its split is negative, which is why the least split seen is below zero.

The stages of the slowest read at ss and 85 C (cycle 34, Q8) took, in ns:

| CLK to LCLK | LCLK to p_b | p_b to WLEN | WLEN to word line | word line to DONE | DONE to SAE | SAE to Q8 | sum |
|---|---|---|---|---|---|---|---|
| 0.652 | 0.526 | 0.428 | 0.783 | 0.244 | 0.807 | 1.075 | 4.516 |

`clk_to_q_stages_ns` gives 4.516 ns, the same as `clk_to_q_seen_ns`.

## The slowest corner

A second run of the same deck at ss and 85 C, with the end latch, PCH_B, the replica bitline, ISO and WEN saved as well, shows why every second read is lost. In the read of word 0 (cycle 18) LCLK rises 0.68 ns after CLK, p_b falls at 1.21 ns and the word line rises at 2.45 ns. DONE rises at 2.69 ns and SAE at 3.57 ns, and the end latch is set at 3.58 ns. p_b rises only at 4.35 ns and the word line falls at 5.75 ns, 1.9 ns after CLK has fallen. PCH_B falls to restore the bitlines at 7.24 ns, 2.9 ns after p_b, and 0.45 ns before the next rising edge.

In the next read (cycle 19) the replica bitline is still being restored. It crosses the detector's threshold again only 0.29 ns after CLK rises, and DONE falls at 1.12 ns. By then LCLK has risen (0.69 ns) and released the end latch's clear, and the latch has been set again by the DONE of the last cycle (end_b falls at 1.11 ns). The pulse gate never fires, so no word line rises, SAE stays low and Q keeps the word before. That cycle leaves the replica bitline high, so the access after it works again. The same run shows p_b falling in cycles 2, 4 and every even cycle up to 38 and in no odd cycle, so the writes of words 1, 3 and every odd word up to 15 are lost as well, and the write of a5a to word 5 in cycle 37.

At sf and 0 C SAE fires in every read, but the splits of the back-to-back reads alternate between 254 to 493 mV and -1 to 104 mV, and the read of word 8 returns ones in bits 4 to 11. At tt and 85 C, ss and 0 C, sf and 85 C and at the fs corners SAE is missing in 2 to 8 of the 19 reads as well. We did not trace those runs node by node.

At ss and 85 C the access is not over when the next one starts. The word line falls after CLK, and PCH_B's restore, which is sized at the restore effort of 12 (Control block, section Sizing), adds about 2.9 ns after the pulse end at ss and 85 C. Both are what issue 15 sizes again on the extracted loads.

## Simulation step

The deck runs with KLU and a largest step of 0.1 ns. We ran the first 160 ns of the pattern (to the read of cycle 19) at tt and 0 C with other steps and tolerances, and timed CLK to Q0 of cycle 19 and its split:

| largest step | tolerance | CLK to Q0 (ns) | split (mV) | time points |
|---|---|---|---|---|
| 0.02 ns | reltol 1e-4 | 3.427 | 499.9 | 8388 |
| 0.1 ns | default | 3.444 | 500.2 | 2047 |
| 0.5 ns | reltol 1e-4 | 3.438 | 497.2 | 2309 |
| 0.5 ns | gear | 3.508 | 508.3 | 1414 |
| 0.5 ns | default | 3.625 | 499.4 | 1114 |

With the default tolerance, a step of 0.5 ns puts the read 0.2 ns late, and the whole pattern with 0.25 ns gave 3.509 ns for the same read. The 0.1 ns step is within 17 ps of the tightest run, and of the settings within 20 ps of it, it needs the fewest time points (119 s for the 160 ns against 187 s with reltol 1e-4), so we keep it.

## Cost

One run of the whole deck took 240 s at ss and 85 C and 260 s at ff and 0 C, each alone on one core (run Q of the Run budget note), against the 5 minutes that we allow. The ten runs are most of the spec step, which took 1425 s on two cores in the clean CI run at commit de15b8f (run S), and the whole `.ci/run` took 2036 s of its 60 minutes. The runs of the table above are from run P, `signoff run signoff/colbuf16x12.toml -v` on eight cores, with the bench of commit de15b8f and the design of commit 9587dcb. Run S gave the same figures.

## Latch fault

`make offset-budget` runs the 40 saoffset samples of the tree it is in with `signoff sim`, at tt and with the seeds of the spec step. It holds the size of the mean plus 6 sigma against the least split of the last full signoff run, and the mean against the clean mean of that run, with a shift of more than 10 mV failing (DR-12). The figures of the last full run are in bench/offset_record.tcl, which `make offset-record` writes from build/signoff/colbuf16x12/spec/values.csv. `make test` compares the record with the run that it has just made and fails when they differ, so the fault is never judged against stale figures.

The fault narrows XN1, the latch nmos on SAO, from 0.48 to 0.42 um, in the schematic and in the layout.

| copy | mean (mV) | sigma (mV) | size of the mean + 6 sigma (mV) | shift of the mean (mV) | source |
|---|---|---|---|---|---|
| clean | 1.01 | 15.81 | 95.9 | | run P, spec step |
| planted | -27.25 | 15.21 | 118.5 | 28.26 | run R of the Run budget note, `signoff sim` of the saoffset samples on the planted copy |

The balance check catches the planted copy by its shift of 28.3 mV. `make offset-budget` on the planted copy, with a record whose split was set to 150 mV for the trial, gave the same mean and sigma and printed "offset-budget: FAIL, caught by the balance check". The split budget alone would not, because 118.5 mV is under the least split of 150 mV that the replica aims for, as DR-12 expected. In run P no least split exists, because the bl_split row has no value where SAE did not fire in every read. The record therefore holds no split, and `make offset-budget` fails before it runs any sample, on the clean copy as well, so signoff cannot judge the fault and it stays on the pending list until the pattern bench measures a split at all ten corner temperatures.
