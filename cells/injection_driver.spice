* injection_driver: non-overlapping drive of the injection switches, kit cells

.subckt injection_driver inject inj inj_b vdd vss

* non-overlapping pair
* Each NOR waits for the other output to fall, so inj and inj_b are never high
* together. The feedback is taken at the ports to include the switch gate load
* in the gap.
xbuf  inject vss vss vdd vdd inject_p sky130_fd_sc_hd__buf_1             $ one gate load
xinv  inject vss vss vdd vdd inject_n sky130_fd_sc_hd__inv_1             $ one gate load
xon   inject_n inj_b vss vss vdd vdd inject_on  sky130_fd_sc_hd__nor2_1  $ one gate load
xoff  inject_p inj vss vss vdd vdd inject_off sky130_fd_sc_hd__nor2_1    $ one gate load
xdrv  inject_on  vss vss vdd vdd inj   sky130_fd_sc_hd__buf_2            $ 20 fF switch gate
xdrvb inject_off vss vss vdd vdd inj_b sky130_fd_sc_hd__buf_2            $ 20 fF switch gate

.ends injection_driver
