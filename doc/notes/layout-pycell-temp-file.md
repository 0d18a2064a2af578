# Layout: two drawings at once broke on the kit's PCell loader

With the model's planted bank-unit fault added, CI rebuilt the drawn biquad1 for two planted
faults at the same time, and one of the builds stopped while importing the kit's PCell library
(`FileNotFoundError: /tmp/via_stack_code_pre.py`, signoff run in .ci/run on commit 271f86f). The
fault was then reported as a failed build, which is no catch, and the run gave SIGNOFF FAIL.

## Cause

The kit's `sg13g2_pycell_lib` preprocesses some of its modules into a file of a fixed name in the
temporary folder, imports it and deletes it. Two processes that load the library at once share
that name, so one deletes the file that the other is about to read.

## Fix

`layout/biquad1.py` points Python's temporary folder at a private folder of its own before it
imports the library, and removes it at exit. Three drawings started together on this machine all
finished, with the same layout as a drawing alone (compared with KLayout's LayoutDiff).
