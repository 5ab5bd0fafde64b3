# Band search walked to band 0 on a halved count

When the divider that makes cnt_clk halves above about 4.1 GHz, the coarse trial at 4.16 GHz counted 133 of 256
and was judged slow. The search then walked through codes 2, 1 and 0, all halved, ended on band 0 with
search_fail, and the loop never locked (logic bench, RTL of ea40e0d, divider_limit: no lock in 150 us, codes
0/0, 541 MHz from 4.0 GHz). The bench's case checked only search_fail, so it passed.

The fix that the design review proposed, judging a count below half the window as too fast, does not catch this
case. A band halved between 4.1 and 4.5 GHz counts 131 to 144, above 128, and with that threshold the case
still ends without lock. The band search now judges a count below three quarters of the window (192 of 256,
3.0 GHz) as too fast. No band of the bank counts that low, while every band up to 6 GHz does once halved. When the
faster of the two final bands was halved, the slower one is kept. The case now checks that a trial was halved,
that search_fail rose, and that the loop locks on the codes found without the limit (7/3 at 112.7 us, commit
2abf7db).
