* core_string.sp   drawn threshold string, span from VREF to VL

* VREF bench network
v_ref     vref_source 0  dc 1.2
r_ref     vref_source vref  200
c_ref     vref 0  2p

xdut      vref vl 0  threshold_string

* VL switch of tap_select, on, into the hysteretic input device
v_supply  vdd 0   dc {vdd}
v_sell    sell 0  dc {vdd}
x_switch  vl sell vth 0  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
i_tail    vdd tail  dc 10u
x_input   stage1 vth tail vdd  sg13_hv_pmos w=20u l=0.45u ng=4 m=1
x_diode   stage1 stage1 0 0  sg13_hv_nmos w=2u l=0.45u ng=1 m=1

.control
set num_threads=1
op
let span_v = v(vref) - v(vl)
print span_v
.endc
.end
