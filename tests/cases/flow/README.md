# Flow report excerpts

Excerpts of one run of the stock flow on caetia_ctrl (good/), and variants for tests/test_flow_figures.py.
good/ holds all four files; every other folder holds only the files that differ from good/, and its ABSENT,
where present, names files of good/ that the case leaves out.

- good: the run's slacks; the violation counts are 1, 2, 4, 8 and 16, so that each term shows in the sum (31).
- fast_worse: the fast corner first and worse for setup, the slow one worse for hold.
- negative: setup misses at slow and hold at fast.
- session_worse: the final report's session is worse than either corner's own line.
- garbled_corners, missing_corner, missing_report, untimed, text_metric, no_derate: each must fail.
