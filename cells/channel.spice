* icefield channel: analog blocks, logic boundary and estimated wire loads

.subckt channel_analog anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda vssa vddd vssd

xbias iref vbn_csa vbc vbp_csa vbl vgr vbn vbp vdda vssa bias
xcsa  anode vcsa vcr vgr vbn_csa vbc vbp_csa vtp inj inj_b vdda vssa csa_core
xint1 vcr int1_out vbl ptrim0 ptrim1 vbp vbn vdda vssa integrator1
xint2 int1_out shaper_out vbl ptrim0 ptrim1 vbp vbn vdda vssa integrator2
xdisc shaper_out vth hit vbp vbn vdda vssa vddd vssd discriminator

* estimated wire loads between the blocks
* The drawn core brings its own, and its anode's bump pad is counted in the
* detector's 200 fF.
cw_vcr   vcr vssa 10f
cw_int1  int1_out vssa 10f
cw_shout shaper_out vssa 15f
cw_vbl   vbl vssa 20f
cw_vgr   vgr vssa 20f
cw_vbn   vbn vssa 15f
cw_vbp   vbp vdda 15f
cw_vbnc  vbn_csa vssa 10f
cw_vbpc  vbp_csa vdda 10f
cw_vbc   vbc vssa 10f
cw_vth   vth vssa 10f
cw_hit   hit vssd 5f
cw_trim0 ptrim0 vssd 10f
cw_trim1 ptrim1 vssd 10f

.ends channel_analog


.subckt channel anode iref vth vtp vbl shaper_out hit clk rst_n shift sdi sdo start busy vdda vssa vddd vssd

xana anode iref vth vtp vbl shaper_out hit_int inj inj_b ptrim0 ptrim1 vdda vssa vddd vssd channel_analog
xseq clk rst_n shift sdi start hit_int sdo busy inj inj_b ptrim0 ptrim1 vddd vssd sequencer_cosim
xhit hit_int vssd vssd vddd vddd hit sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_inj   inj vssd 5f
cw_injb  inj_b vssd 5f

.ends channel

