# CPU time of the whole transistor loop

The whole transistor loop (`scripts/loop.py`, run by `make loop-full CORNER=tt`) searches the
band, measures the pump and the filter, runs a probe with the loop held open, and then runs the
whole loop on transistors for 2.5 µs from the locked codes with REF 0.1 UI late. It was the loop
bench until the runs below, and it is now a make target outside CI. The design review put the budget at 20 minutes for about
1.4 × 10⁵ time points and 400 devices, which needs one device evaluation with its share of the
solve to cost under 5 µs. The kit's PSP devices cost about 10 µs each on this machine, and the
loop has about 530 devices, so the run is over that budget.

| Run | Corner | Loop run (wall) | Whole bench (CPU) | Notes |
|---|---|---|---|---|
| hand run, `python3 scripts/loop.py --corner tt --settle-us 2.5` | tt | 3062 s | 3237 s | machine shared with four to eight other simulations |
| CI run of commit 70d052d, `signoff run` | tt | 3480 s | 3790 s | eight benches in parallel on eight cores |
| CI run of commit 70d052d, `signoff run` | ss | 3010 s | 3295 s | eight benches in parallel on eight cores |
| CI run of commit 70d052d, `signoff run` | ff | none | none | stopped at the probe's operating point, see doc/failures/loop.md |

The loop run is about 70 k time points (T/50 of 562.5 MHz, with more at the edges) at about
4.7 Newton iterations each, and the device load is 86 to 90 % of the time. The divider went from
290 to 220 transistors and the static codes lost their driver inverters to bring it down. The
run is still over the 30 minutes a corner past which the specification has two runs serve in
its place, so the loop bench in CI is now those two runs (`scripts/loop_bench.py`, described in
the note on the loop bench). The probe of the runs above lasted 90 ns. It now lasts three reference
cycles past the divider reset, which still holds two DIV edges after the held span.
