# Measurement code: deliberate slips against the tests

## 1. Design

The measurement code in the ridspa package turns bench data into figures, so each figure has a test with a known answer. The tests were judged by applying one slip at a time to a copy of the package and the benches, and running pytest on the copy. A slip that leaves every test passing is a test that is missing.

## 2. Slips and results

The earlier suite let 13 of 24 slips through. These were the available drive off by 3 dB, wakeup_first_ns taken from the wrong burst, a drooping output accepted as settled, a stress pair across the wrong nodes, three errors in the mu formula, the bisection returning either bracket end, and a one-sample file, a truncated line, a sweep that misses part of 1 to 60 GHz and a NaN at a bracket being accepted.

The table lists the slips run on the present code. Every slip made at least one test fail.

| Slip | Where | Result |
|---|---|---|
| Available drive off by 3 dB (sqrt 2 in place of 2) | available_dbm | caught |
| Harmonic amplitude without its factor of 2 | harmonic | caught |
| wakeup_first_ns taken from the measured burst | post, wakeup | caught |
| Burst end taken as settled without the two-window check | post, wakeup | caught |
| M2 gate-source pair read across G2 and D | post, stress | caught |
| Gap window taken just after the burst instead of before the next | post, stress | caught |
| S11 and S22 swapped in the denominator of mu | stability | caught |
| Sign of S12 S21 flipped in Delta | stability | caught |
| Conjugate of S11 dropped | stability | caught |
| A file of one sample accepted | read_wrdata | caught |
| A truncated line skipped | read_wrdata | caught |
| A sweep that stops short of 60 GHz accepted | mu_min | caught |
| A sweep with a gap from 20 to 40 GHz accepted | mu_min | caught |
| The best figure picked as the worst | worst | caught |
| Trip taken as the low or the high end of the bracket | find_trip | caught, both |
| A NaN output accepted | find_trip | caught |
| Search ended on the zero of VDET - VREF, with no flag bracket | find_trip | caught |
| A read with no strobe allowed to narrow the bracket | find_trip | caught |
| An undecided comparator read as a high flag | trip bench | caught |
| The settled reading taken at the first test's second strobe | post, chain | caught |
| The first strobe's window taken after the strobe | post, chain | caught |

## 3. Fixes in the code

The psat post now refuses a drive that is not the rated 0 dBm available within 0.05 dB, because a 3 dB slip in the deck's source would otherwise pass with a consistent PAE. The wake-up of a burst has no value unless the burst's last two windows agree within 0.05 dB. mu_min refuses a sweep that does not reach both band edges or leaves a gap wider than its step. The mu tests use asymmetric two-ports whose mu is found apart from the formula, as the least load reflection at which the input reflection reaches 1.

## 4. Slips of the split chain and settled benches

When the settled reading moved out of the chain bench into its own bench, three slips were applied one at a time to a copy of ridspa/post.py and the chain and settled tests of tests/test_post.py run against each.

| Slip | Code | Result |
|---|---|---|
| The first strobe's delay after PA_ON doubled (40 ns in place of 20 ns) | post, settled | caught (4 tests) |
| The window at the first strobe's time taken after that time | post, settled | caught (2 tests) |
| The settled window taken after the late strobe | post, settled | caught (2 tests) |

The chain post checks that the sequencer's first strobe comes 20 ns after PA_ON, the delay at which the settled bench reads, and reads a DONE that never rises as a failed self-test; a record that ends less than 2 ns after DONE rises has no figure.
