v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dlc6 sp testbench at tt: four 50 Ohm ports behind 1 uF DC blocks, VDD and VDDC at vdd} -780 -640 0 0 0.4 0.4 {}
N -30 -540 -30 -500 {lab=vdd}
N 30 -540 30 -500 {lab=vddc}
N -780 -140 -780 -100 {lab=port1}
N -780 -100 -780 -30 {lab=port1}
N -520 -140 -520 -100 {lab=port3}
N -520 -100 -520 -30 {lab=port3}
N 520 -140 520 -100 {lab=port2}
N 520 -100 520 -30 {lab=port2}
N 780 -140 780 -100 {lab=port4}
N 780 -100 780 -30 {lab=port4}
C {dlc6.sym} 0 -400 0 0 {name=xdut}
C {devices/lab_pin.sym} -130 -440 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -130 -360 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 130 -440 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 -360 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -30 -540 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 30 -540 0 1 {name=l6 sig_type=std_logic lab=vddc}
C {devices/gnd.sym} 0 -300 0 0 {name=l7 lab=0}
C {devices/capa.sym} -780 -170 2 0 {name=cblk_inp m=1 value=1u}
C {devices/vsource.sym} -780 0 0 0 {name=vport1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {devices/lab_pin.sym} -780 -200 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -780 -100 0 0 {name=l9 sig_type=std_logic lab=port1}
C {devices/gnd.sym} -780 30 0 0 {name=l10 lab=0}
C {devices/capa.sym} -520 -170 2 0 {name=cblk_inn m=1 value=1u}
C {devices/vsource.sym} -520 0 0 0 {name=vport3 value="dc 0 ac 1 portnum 3 z0 50" savecurrent=false}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l12 sig_type=std_logic lab=port3}
C {devices/gnd.sym} -520 30 0 0 {name=l13 lab=0}
C {devices/capa.sym} 520 -170 2 0 {name=cblk_outp m=1 value=1u}
C {devices/vsource.sym} 520 0 0 0 {name=vport2 value="dc 0 ac 1 portnum 2 z0 50" savecurrent=false}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l15 sig_type=std_logic lab=port2}
C {devices/gnd.sym} 520 30 0 0 {name=l16 lab=0}
C {devices/capa.sym} 780 -170 2 0 {name=cblk_outn m=1 value=1u}
C {devices/vsource.sym} 780 0 0 0 {name=vport4 value="dc 0 ac 1 portnum 4 z0 50" savecurrent=false}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=port4}
C {devices/gnd.sym} 780 30 0 0 {name=l19 lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -200 30 0 0 {name=l21 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=vvddc value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l22 sig_type=std_logic lab=vddc}
C {devices/gnd.sym} 200 30 0 0 {name=l23 lab=0}
C {devices/code_shown.sym} -780 150 0 0 {name=SPICE only_toplevel=true
value="
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
.param rsh_tm2=0.011
.param rsh_tm1=0.018
* from the project root, which the run's .spiceinit adds to sourcepath
.include models/inductor.spice
.include spice/dlc6.spice
* from the netlist folder, written by benches/klines.py
.include dlc6_klines.spice
.control
set num_threads=1
set numdgt=15
set wr_singlescale
sp lin 600 0.1e9 60e9
wrdata dlc6_sp_tb.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
"}
