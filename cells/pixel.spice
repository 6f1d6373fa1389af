* pixel: the channel's analog blocks with its own threshold trim, for the 4 x 4 cluster

.subckt pixel anode iref vtp inject enable vthl vthh trim0 trim1 trim2 trim3 trim4 trim5 ptrim0 ptrim1
+ vbl shaper_out hit vdda vssa vddd vssd

* analog domain
xbias iref vbn_csa vbc vbp_csa vbl vgr vbn vbp vdda vssa bias
xcsa  anode vcsa vcr vgr vbn_csa vbc vbp_csa vtp inj inj_b vdda vssa csa_core
xint1 vcr int1_out vbl ptrim0 ptrim1 vbp vbn vdda vssa integrator1
xint2 int1_out shaper_out vbl ptrim0 ptrim1 vbp vbn vdda vssa integrator2
xtrim vthl vthh trim0 trim1 trim2 trim3 trim4 trim5 vth vbp vbn vdda vssa pixel_trim
xdisc shaper_out vth hit_int vbp vbn vdda vssa vddd vssd discriminator

* logic domain
* The shared injection line reaches the switches only through the pixel's
* own enable, so a disabled pixel's Cinj stays on vss.
xgate inject enable vssd vssd vddd vddd inject_pixel sky130_fd_sc_hd__and2_1 $ one gate load on the shared line
xdrv  inject_pixel inj inj_b vddd vssd injection_driver
xhit  hit_int vssd vssd vddd vddd hit sky130_fd_sc_hd__buf_2 $ drives the route to the periphery

* estimated wire loads inside the pixel
* The drawn core brings its own, and the anode's bump pad is counted in the
* detector's 200 fF. The trim bits and the enable arrive from the periphery
* and their long routes belong to the cluster.
cw_vcr   vcr vssa 10f
cw_int1  int1_out vssa 10f
cw_shout shaper_out vssa 15f
cw_vbl   vbl vssa 20f
cw_vgr   vgr vssa 20f
cw_vbn   vbn vssa 20f
cw_vbp   vbp vdda 20f
cw_vbnc  vbn_csa vssa 10f
cw_vbpc  vbp_csa vdda 10f
cw_vbc   vbc vssa 10f
cw_vth   vth vssa 20f
cw_hitin hit_int vssd 5f
cw_inj   inj vssd 5f
cw_injb  inj_b vssd 5f
cw_injp  inject_pixel vssd 5f

.ends pixel
