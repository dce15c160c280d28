# tests/logic/: the logic's cocotb bench

The bench closes the logic's loops around the loop model. Icarus runs rtl/ and cocotb drives its pins from a
plant that stands in for the analog loop.

- `run.py` builds rtl/ in Icarus and runs every scenario, each in its own simulation. It prints `# NAME: pass` or
  `fail` as it goes, then `scenario_failures = N`. With `--scenario coldstart --params FILE` it runs the cold
  start alone against the model's parameters at a corner and prints `coldstart_us`. Builds go under
  $SIGNOFF_DIR/logic or build/logic.
- `plant.py` holds the analog loop around the logic: the reference and clk_ref, ref_ok, the feedback div4's fb_q0
  and fb_q1 from the loop model's LoopSim (model/loop.py), and vwin from its vctrl. Its `icp_zero` switch holds the
  detector's current at zero while the logic believes the detector is on.
- `test_logic.py` holds the scenarios (table in benches/README.md, under logic).

Run `.venv/bin/python tests/logic/run.py` (about 1 CPU minute) or `signoff sim signoff/grelock.toml logic`.

## Band choice and count threshold

Two scenarios check the band that the search picks. Each places 16 fref between an odd band k (the search's last
trial) and k + 1 at vmid on the plant's curves, three quarters of the way up (nearest_neighbour, band k + 1 is
nearer) or a quarter of the way (nearest_trial, band k stays). The band on b0..b3 at the first rise of pd_en
must be the nearest at vmid.

Two scenarios check the count threshold. The plant holds the detector's current at zero, so vctrl stays at vmid
inside the window, and places the oscillator 0.3% fast (slip_fast) or slow (slip_slow) in the lock band.
locked must never rise and vwin must never fire, so only the count can hold locked low. The logic then raises
out_of_range after four releases in the lock band.

## Feedback edges in the synchronisers' aperture

A locked loop can place a feedback edge on clk_ref's rise, and the synchronisers then take the old count or the new
one. In the aperture scenario the plant holds every feedback edge for the next reference edge and passes it 1 ps
before or after that edge, as a generator with a fixed seed draws. One reference edge in four is a clk_ref rise, so
each count the logic reads can be one short at random. The logic is started eight times through ctrl.restart. Each
start must lock at its first release and stay locked over two windows, and out_of_range must never rise. The bench
notes how far the count moved over each steady span (one count either way at seed 5).

These four scenarios were run on scratch copies of the tree with one change each, none of them committed
(`.venv/bin/python tests/logic/run.py` on each copy, commit 4a28d27):

| change to rtl/grelock_seq.sv | scenarios that fail |
|---|---|
| nearer-of-two compare removed, the search ends at the last trial | nearest_neighbour, slip_fast, slip_slow (band 7 picked) |
| nearer-of-two compare removed, the search ends at the neighbour | nearest_trial |
| lock threshold +-40 counts instead of +-2, the steady span's tolerance +-40 instead of 0 | slip_fast, slip_slow, slip_loss |
| lock threshold +-40 counts, the steady span unchanged | slip_loss |
| the qualification before commit 4a28d27 (two windows at +-2) | slip_fast, slip_slow |
| tests/faults/locked_kept_on_ref_loss.patch applied | ref_loss |

Every other scenario passed on each copy. On the real RTL every scenario passes.

These copies of commit c50405b ran the scenarios named in the table alone:

| change | scenario | result |
|---|---|---|
| the steady span's exact count (rtl/grelock_seq.sv of 4a28d27) | aperture | fail, start 3 not locked within 10 us |
| the steady span's exact count | coldstart | pass |
| lock threshold +-40 counts, the steady span's one count unchanged | slip_fast, slip_slow | pass (the steady span alone holds locked low) |
| lock threshold +-40 counts, the steady span's one count unchanged | slip_loss | fail |
| slip_fast and slip_slow at 0.1% | slip_fast, slip_slow | fail, locked rose |
