* grelock behavioural loop: ideal XOR detector, the planned passive filter, a Kvco phase integrator, ideal /16.
*
* A test of the loop's topology, polarity, lock point and filter numbers (architecture: Loop (design point)).
* Behavioural elements (B sources) are allowed here because this deck is a test only: it includes no kit
* models and no sign-off bench uses it. Run: ngspice -b loop.sp (writes loop.raw, binary, in the working folder).
*
* Nodes:  ref, fb   square waves as +-1: tanh of the sine, 10-90% edges about 77 ps (2.4% of a cycle) so that
*                   trap resolves them; symmetric, so the XOR's mean is still exactly zero at quadrature
*         xor       1 when ref and fb differ, 0 when they agree
*         icp       pd output / filter input;  n1 = junction of R1 and C1;  vctrl = filter output
*         thx       the oscillator's excess phase over N*fref, in radians (see below)
* Phase:  the oscillator's phase integrates 2*pi*(f0 + kvco*(vctrl - vmid)). It is split into the known ramp
*         2*pi*N*fref*t and the small excess thx, d(thx)/dt = 2*pi*(f0 + kvco*(vctrl - vmid) - N*fref),
*         so the state node holds tens of radians rather than tens of thousands. The ideal /16 gives the
*         feedback phase 2*pi*fref*t + thx/N; fb is the sign of its sine. fb lags ref by -thx/N.
* Lock:   with icp = +I while the XOR is high, the mean pd current is I*(2*lag/pi - 1) over lag 0..pi;
*         the negative-feedback lock point is fb lagging ref by pi/2 (quadrature).
* Start:  vctrl and both capacitor nodes at vmid = 1.2 V; the lag starts at 90 deg + err_deg (of the reference
*         cycle). f0 = N*fref - 25 MHz: lock needs vctrl = vmid + 0.2 V (a 0.51% frequency offset).
* Parameters the test rewrites (one per line, keep the form `.param name = value`):
.param err_deg = 45
.param pd_sign = 1
* Loop values (architecture: Loop (design point)):
.param ipd = 0.5m
.param fref = 306.25meg
.param ndiv = 16
.param kvco = 125meg
.param vmid = 1.2
.param foffset = 25meg
.param f0 = {ndiv*fref - foffset}
.param wedge = 0.05
.param pi_ = 3.141592653589793
.param lag0 = {(90 + err_deg)*pi_/180}

* reference and feedback, +-1
Bref ref 0 V = tanh(sin(2*pi*fref*time)/wedge)
Bfb  fb  0 V = tanh(sin(2*pi*fref*time + v(thx)/ndiv)/wedge)
Bxor xor 0 V = 0.5*(1 - v(ref)*v(fb))

* ideal XOR detector: +I into icp while the XOR is high, -I while low (pd_sign = -1 inverts, a negative control)
Bpd 0 icp I = pd_sign*ipd*(2*v(xor) - 1)

* the planned filter (architecture: Loop (design point)); C3 includes the varactors' load
R1 icp n1 3.0k
C1 n1 0 34p
C2 icp 0 1.0p
R3 icp vctrl 2.0k
C3 vctrl 0 0.6p

* oscillator excess phase (1 F integrator: volts are radians), Kvco in Hz/V
Bvco 0 thx I = 2*pi*(f0 + kvco*(v(vctrl) - vmid) - ndiv*fref)
Cth thx 0 1

.ic v(icp)=1.2 v(n1)=1.2 v(vctrl)=1.2 v(thx)={-ndiv*lag0}

* Step 16.33 ps = 1/(200 fref): 100 steps a cycle of the fastest simulated signal (the XOR at 2 fref) and about
* five across each square edge. A 4.08 ps run (50 steps an oscillator cycle) gave the same lock phase within
* 0.001 deg, ripple within 1% and the same settling edge. 0.8 us covers settling plus more than 100 ns held.
.options method=trap
.tran 16.33p 0.8u 0 16.33p uic

.control
set num_threads=1
run
set filetype=binary
write loop.raw v(ref) v(fb) v(icp) v(vctrl) v(thx)
.endc
.end
