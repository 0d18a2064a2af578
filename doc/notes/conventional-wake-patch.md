# Conventional wake: the comparison no longer ran

`make conventional-wake` stopped on a clean clone of 86f45a6, because both hunks of
benches/conventional/conventional_wake.patch were rejected. The patch had been written against the
wake deck with four wakes and against a datasheet entry that ran the deck with a post step. Since
then the datasheet's wake became the command bench `benches.wake_bench`, which runs the trim search
before the wake deck, and the deck gained wakes after short sleeps.

Once the patch followed the deck again, two more faults showed in the same target. The patched copy
stopped at once, because the wake bench's deck runner asks for the compiled model and the copy
took only the GDS, the extraction and the controller from build/. Then `benches/wake_compare.py`
looked for run.log in each run folder, while a command bench leaves the wake deck's own log as
wake.log beside its other files.

Fixes: the patch now replaces the wake deck's stimulus and record and leaves the trim search in
place, and it turns the wake bench's post step off in the copy instead of editing the datasheet
configuration. The copy takes build/model too, and the comparison reads wake.log. The comparison
then ran at the three corners and at ss, 1.08 V, 125 C (run C2 of the datasheet).
