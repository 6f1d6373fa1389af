* icefield channel: analog blocks, logic boundary and estimated wire loads

.subckt channel_analog anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdd vss

xbias iref vbn_csa vbc vbp_csa vbl vgr vbn vbp vdd vss bias
xcsa  anode vcsa vcr vgr vbn_csa vbc vbp_csa vtp inj inj_b vdd vss csa_core
xint1 vcr int1_out vbl ptrim0 ptrim1 vbp vbn vdd vss integrator1
xint2 int1_out shaper_out vbl ptrim0 ptrim1 vbp vbn vdd vss integrator2
xdisc shaper_out vth hit vbp vbn vdd vss discriminator

* estimated wire loads between the blocks
* The drawn core brings its own, and its anode's bump pad is counted in the
* detector's 200 fF.
cw_vcr   vcr vss 10f
cw_int1  int1_out vss 10f
cw_shout shaper_out vss 15f
cw_vbl   vbl vss 20f
cw_vgr   vgr vss 20f
cw_vbn   vbn vss 15f
cw_vbp   vbp vdd 15f
cw_vbnc  vbn_csa vss 10f
cw_vbpc  vbp_csa vdd 10f
cw_vbc   vbc vss 10f
cw_vth   vth vss 10f
cw_hit   hit vss 5f
cw_trim0 ptrim0 vss 10f
cw_trim1 ptrim1 vss 10f

.ends channel_analog


.subckt channel anode iref vth vtp vbl shaper_out hit clk rst_n shift sdi sdo start busy vdd vss

xana anode iref vth vtp vbl shaper_out hit_int inj inj_b ptrim0 ptrim1 vdd vss channel_analog
xseq clk rst_n shift sdi start hit_int sdo busy inj inj_b ptrim0 ptrim1 vdd vss sequencer_cosim
xhit hit_int vss vss vdd vdd hit sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_inj   inj vss 5f
cw_injb  inj_b vss 5f

.ends channel

