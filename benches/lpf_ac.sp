* lpf impedance and hold (design review DR-1)
vcc vcc 0 {vcc}
* hold from the retime flop's output (1 kOhm)
vhold hold_src 0 pwl(0 0 50n 0 50.1n {vdd})
rhold hold_src hold 1k
iac 0 icp dc 0 ac 1
* bias icp for the operating point
rbias icp vb 1e9
vb vb 0 1.2
xlpf icp vctrl hold vcc 0 lpf
* build ideal and plan networks
iaci 0 icpi dc 0 ac 1
rbi icpi 0 1e12
r1i icpi c1i 3.24k
c1i c1i 0 27.3p
c2i icpi 0 0.35p
r3i icpi vci 2.0k
c3i vci 0 0.16p
iacp 0 icpp dc 0 ac 1
rbp icpp 0 1e12
r1p icpp c1p 3.0k
c1p c1p 0 34p
c2p icpp 0 1.0p
r3p icpp vcp 2.0k
c3p vcp 0 0.6p
.ic v(xlpf.c1t)=2.0 v(vctrl)=2.0 v(icp)=2.0
.options method=trap
.control
set num_threads=1
op
ac dec 100 100k 1g
meas ac z1m find vm(icp) at=1e6
meas ac z10m find vm(icp) at=10e6
meas ac z100m find vm(icp) at=100e6
meas ac z1i find vm(icpi) at=1e6
meas ac z10i find vm(icpi) at=10e6
meas ac z100i find vm(icpi) at=100e6
meas ac z1p find vm(icpp) at=1e6
meas ac z10p find vm(icpp) at=10e6
meas ac z100p find vm(icpp) at=100e6
echo "z1m_ohm = $&z1m"
echo "z10m_ohm = $&z10m"
echo "z100m_ohm = $&z100m"
echo "z1m_ideal_ohm = $&z1i"
echo "z10m_ideal_ohm = $&z10i"
echo "z100m_ideal_ohm = $&z100i"
echo "z1m_plan_ohm = $&z1p"
echo "z10m_plan_ohm = $&z10p"
echo "z100m_plan_ohm = $&z100p"
* compare drawn with ideal
let z1m_err_pct = 100*(z1m/z1i - 1)
let z10m_err_pct = 100*(z10m/z10i - 1)
let z100m_err_pct = 100*(z100m/z100i - 1)
echo "z1m_err_pct = $&z1m_err_pct"
echo "z10m_err_pct = $&z10m_err_pct"
echo "z100m_err_pct = $&z100m_err_pct"
* sweep the leakage, hold low
alter rbias = 1
dc vb 0.3 2.2 0.1
let ileak_na = vecmax(abs(i(vb)))*1e9
echo "ileak_na = $&ileak_na"
alter rbias = 1e9
* hold at vmid
tran 1n 3u 0 1n
meas tran vmid_v find v(xlpf.vmid) at=3u
meas tran vc1_v find v(xlpf.c1t) at=3u
meas tran vctrl_v find v(vctrl) at=3u
meas tran ivcc_hold avg i(vcc) from=2u to=3u
* time the settling to vmid
let dc1 = abs(v(xlpf.c1t)-v(xlpf.vmid)) gt 0.01
let dvc = abs(v(vctrl)-v(xlpf.vmid)) gt 0.01
let hold_c1_ns = (vecmax(time*dc1)-50n)*1e9
let hold_vctrl_ns = (vecmax(time*dvc)-50n)*1e9
let i_vcc_hold_ua = -ivcc_hold*1e6
echo "vmid_v = $&vmid_v"
echo "vc1_v = $&vc1_v"
echo "vctrl_v = $&vctrl_v"
echo "hold_c1_ns = $&hold_c1_ns"
echo "hold_vctrl_ns = $&hold_vctrl_ns"
echo "i_vcc_hold_ua = $&i_vcc_hold_ua"
.endc
.end
