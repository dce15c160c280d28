# rtl/: the logic (not built yet)

The logic is SystemVerilog at about 78 MHz (architecture: Logic). Nothing here is built yet; it stands in
signoff/pending (logic, logic_scenarios, flow). What it must hold, besides the architecture's description:

- Two domains: the main domain on clk_ref (the reference div4's q0, from blocks/grelock_core.spice), which en
  cannot stop; the feedback domain on the feedback div4's q0 and q1 (four 10-bit Gray counters and the watchdog).
- en acts asynchronously: hold = 1, pd_en = 0, locked = 0.
- Loss of reference (second review, case 3): the watchdog, in the feedback domain, clears locked asynchronously as en
  does, at the moment it forces hold and raises ref_lost, and keeps locked clear until the lock detector passes again
  after the reference returns. The cocotb scenario checks the locked pin during the outage, not only ref_lost and the
  relock.
- Release at a controlled phase (second review, case 1): after a hold, hold and pd_en are released (or the feedback
  divider restarted) at a controlled phase near quadrature, so a relock does not start near the XOR's unstable
  balance point; the model's relock row reports the worst over every starting phase that remains possible.
- Slow slip and out of range (second review, case 4): locked is allowed only while vctrl is inside its valid window
  (a comparator pair on vctrl, an analog part to add to the plan); a window limit reached in band 0 or 15 is read as
  out of range, and out_of_range is raised. The cocotb bench has a reference just beyond band 15's reach (slipping
  about one count in 5 us), besides the design review's far-off references.
