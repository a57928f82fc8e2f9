* dt_vth_ss_hot.sp -- threshold estimate of the g5v0d10v5 switches at ss 85 C for the dead-time bench:
* Vgs at Id = 100 nA * W/L (W 10, L 0.5), |Vds| 1.8 V. Run from /tmp/aw_run/timing.
.option seed=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
VD D 0 1.8
VG G 0 0
XN D G 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
VDP DP 0 -1.8
VGP GP 0 0
XP DP GP 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
.control
set num_threads=1
set num_threads=1
dc VG 0 2 0.002
meas dc vtn when i(vd)=-2e-6
.endc
.control
set num_threads=1
dc VGP 0 -2 -0.002
meas dc vtp when i(vdp)=2e-6
.endc
.end
