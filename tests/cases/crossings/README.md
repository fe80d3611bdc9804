Cases of benches/crossings.py (tests/test_crossings.py), written by hand:
two crossings, each with one run of the cmp and the ladder bench laid out as
`signoff sim` leaves them (CROSSING/OUT/spec/BENCH/RUN/run.sp and run.log),
holding only the lines that the script reads, and a configuration with its
included limits. The figures of "hot" are those of the cmp bench at ss,
125 C, VIN 0.95 V (commit 687b1e7) with the offset of the earlier review at
ff, 125 C; "cold" has figures that meet every row, one of them a negative
offset. The tests write the broken variants into a temporary folder.
