divtap_hv control shifter: delays, load current and VDD loss

.include $ROOT/netlist/divtap_hv_ctrl.sp
.include $ROOT/benches/hv/include/supplies.sp

* Enable as the core makes it, from an lv inverter on VDD
* ENB is ideal with 100 ps edges: active from 200 ns to 1.2 us, then again from 1.6 us while the
* inverter's supply falls to 0 between 2.5 and 3.5 us
venb enb 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 1.2u 0 1.2001u {vdd} 1.6u {vdd} 1.6001u 0)
bvddr vddr 0 v = v(vdd) * pwl(time, 0, 1, 2.5u, 1, 3.5u, 0, 10u, 0)
xinvp in enb vddr vddr sg13_lv_pmos w=1u l=0.13u
xinvn in enb 0 0 sg13_lv_nmos w=0.5u l=0.13u

xdut in pd pdb vddh 0 divtap_hv_ctrl
cpd pd 0 0.3p
cpdb pdb 0 0.3p

.control
save v(in) v(pd) v(pdb) v(xdut.node) v(vddh) i(vddhsrc) v(vddr)
tran 0.1n 5.5u 0 1n

let vh = v(vddh)[0]
let half_in = v(vddr)[0] / 2
let half_h = vh / 2
let high90 = 0.9 * vh
let low10 = 0.1 * vh

* Delays on and off
let t_in_rise = 0
let t_pd_fall = 0
let t_pdb_rise = 0
meas tran t_in_rise when v(in)=$&half_in rise=1
meas tran t_pd_fall when v(pd)=$&half_h fall=1
meas tran t_pdb_rise when v(pdb)=$&half_h rise=1
let t_in_fall = 0
let t_pd_rise = 0
let t_pd_high = 0
let t_node_high = 0
let t_pdb_fall = 0
meas tran t_in_fall when v(in)=$&half_in fall=1
meas tran t_pd_rise when v(pd)=$&half_h rise=1
meas tran t_pd_high when v(pd)=$&high90 rise=1
meas tran t_pdb_fall when v(pdb)=$&half_h fall=1
meas tran t_node_high when v(xdut.node)=$&high90 rise=1
if t_in_rise <= 0 | t_pd_fall <= t_in_rise | t_in_fall <= t_pd_fall | t_pd_rise <= t_in_fall | t_node_high <= t_in_fall
  echo "Error: ctrl: PD does not follow IN"
  quit 1
end
let on_pd_ns = (t_pd_fall - t_in_rise) * 1e9
let on_pdb_ns = (t_pdb_rise - t_in_rise) * 1e9
let off_pd_ns = (t_pd_rise - t_in_fall) * 1e9
let off_pd_high_ns = (t_pd_high - t_in_fall) * 1e9
let off_pdb_ns = (t_pdb_fall - t_in_fall) * 1e9
let off_node_high_ns = (t_node_high - t_in_fall) * 1e9

* Edges of PD into 0.3 pF
let t_pd_r10 = 0
let t_pd_r90 = 0
meas tran t_pd_r10 when v(pd)=$&low10 rise=1
meas tran t_pd_r90 when v(pd)=$&high90 rise=1
let pd_rise_ns = (t_pd_r90 - t_pd_r10) * 1e9

* Current while active and in power-down
meas tran i_active avg i(vddhsrc) from=0.9u to=1.15u
meas tran i_idle avg i(vddhsrc) from=1.4u to=1.55u
meas tran node_low find v(xdut.node) at=1.15u
let active_ua = -i_active * 1e6
let idle_na = -i_idle * 1e9
let node_low_mv = node_low * 1e3

* VDD lost while IN was high
meas tran pd_lost find v(pd) at=5.4u
meas tran pdb_lost find v(pdb) at=5.4u
meas tran i_lost avg i(vddhsrc) from=5.4u to=5.5u
let lost_pd_v = pd_lost - vh
let lost_pdb_v = pdb_lost
let lost_na = -i_lost * 1e9
let lost_vdd = 0
meas tran lost_vdd find v(vddr) when v(pd)=$&high90 rise=2

echo "on_pd_ns = $&on_pd_ns"
echo "on_pdb_ns = $&on_pdb_ns"
echo "off_pd_ns = $&off_pd_ns"
echo "off_pd_high_ns = $&off_pd_high_ns"
echo "off_pdb_ns = $&off_pdb_ns"
echo "off_node_high_ns = $&off_node_high_ns"
echo "pd_rise_ns = $&pd_rise_ns"
echo "node_low_mv = $&node_low_mv"
echo "active_ua = $&active_ua"
echo "idle_na = $&idle_na"
echo "lost_vdd_at_pd_v = $&lost_vdd"
echo "lost_pd_v = $&lost_pd_v"
echo "lost_pdb_v = $&lost_pdb_v"
echo "lost_na = $&lost_na"
.endc
.end
