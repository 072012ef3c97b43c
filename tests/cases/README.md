# Test cases for uluwa.measure and uluwa.ber

Each folder holds one `dout.txt`, so a test can point `SIGNOFF_DIR` at the folder. The one exception is `garbled_bits`, which holds a `bits.txt` for the `--bits-file` option of `uluwa.ber`. The files follow the layout that ngspice's `wrdata` writes with `wr_singlescale` and `wr_vecnames` set, or break it on purpose. None of them comes from a simulation.

`known_answer` is written by the tests' own generator. It is the pattern segment 0110 with one quiet chip either side at 10 kb/s and 1.2 V, with rising edges 3% of a half-bit late and falling edges 6% late. We regenerate it from the project root with `python3 -m tests.synthetic`, and a test checks that the file still matches the generator.

The other folders were typed in directly, not generated:

| Folder | Content | Expected result |
|---|---|---|
| empty | no bytes | refused, empty file, and no bits as a bits file |
| garbled | a letter O inside the value on line 4 | refused at line 4 |
| one_column | header and rows with dout only | refused at line 1 |
| one_row | header and a single row | refused, fewer than two rows |
| short_row | time without a value on line 3 | refused at line 3 |
| no_header | rows only, as written without `wr_vecnames` | refused at line 1 |
| nan_value | `nan` as the value on line 3 | refused at line 3 |
| time_back | time falls on line 4 | refused at line 4 |
| stuck_low | dout at 0 V through the whole segment | 4 errors, pwd_pct 200, and 4 invalid bits in uluwa.ber |
| garbled_bits | sent bits with a letter O on line 2 | refused at line 2 |
