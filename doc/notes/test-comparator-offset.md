# Comparator: input offset spread

## 1. Design

The comparator must resolve VDET against VREF with an input offset sigma under 4 mV, untrimmed. Its pMOS input pair integrates onto the regeneration nodes while STROBE is high, and the cross-coupled pairs then latch the result.

## 2. Failed attempts

Each spread below comes from transients at tt with local mismatch (kit mismatch libraries, fixed seeds 1 and 2), 16 comparators per seed. The input difference was stepped from -10 mV to +10 mV in 2 mV steps, one step per strobe, and the offset of each comparator is the midpoint of the step where FLAG first reads high. Comparators that did not trip inside the range are counted apart.

| Attempt | Input pair | Latch (pMOS, nMOS) | Tail | Sigma (mV) | Outside +/-10 mV |
|---|---|---|---|---|---|
| first | 8u x 0.6u | 2u x 0.13u, 1u x 0.13u | 4u | 6.4 | 2 of 16 |
| longer latch | 16u x 0.3u | 4u x 0.4u, 2u x 0.5u | 4u | 6.1 | 3 of 16 |
| tail after the resets | 16u x 0.3u | 4u x 0.4u, 2u x 0.5u | 4u, delayed | 4.9 | 3 of 16 |
| more pair gain | 24u x 0.4u | 4u x 0.4u, 4u x 0.5u | 2u, delayed | 3.4 | 0 of 32 |
| final | 24u x 0.4u | 4u x 0.2u, 4u x 0.3u | 3u, delayed | 2.8 | 0 of 32 |

A run with mismatch on one group of devices at a time (6 comparators per group, 3 mV steps) gave 2.9 mV rms from the input pair and 4.8 mV from the latch pairs, and nothing that the 3 mV steps could resolve from the reset switches or the output stage.

## 3. Cause

With a 4 um tail switch the pair sources rise almost to VDD at the start of evaluation, so the pair works in strong inversion with a low gm/I. The difference it builds on the regeneration nodes before the nMOS latch pair turns on is then estimated at only about 1.6 times the input, and the latch mismatch, divided by that small gain, dominates the offset.

## 4. Fix

The tail is 3 um, so the pair integrates in moderate inversion with more gain, and the pair is 24u x 0.4u. The tail turns on two gate delays after STROBE_B has turned the reset switches off, so the resets never shunt the pair current during integration.

The 2 um tail with 0.4 um and 0.5 um latch devices met the offset but took 2.2 ns from STROBE to FLAG at ss_hot and ss_cold. Shorter latch devices (0.2 um pMOS, 0.3 um nMOS) and the 3 um tail bring that to 1.5 ns with a 1 mV input, and the spread stayed at 2.8 mV.
