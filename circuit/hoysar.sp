* Hoysar analog top level

.subckt hoysar vinp vinn vref clk sample conv
+ dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ compp compn clkl vdda vss

* clock phases
xphases clk sample conv bnp8 bnn8 phis phisb dac_hold phic clkl vdda vss clock_phases

* sampling switches
xswitchp vinp topp phis phisb vdda vss bootstrap_switch
xswitchn vinn topn phis phisb vdda vss bootstrap_switch

* capacitor arrays
* The strong pull-downs follow dac_hold, so they act while the switches hold and
* through the top plates' move at the start of tracking.
xdacp topp bnp8 bnp7 bnp6 bnp5 bnp4 bnp3 bnp2 bnp1 bnp0 dac_hold vref vss cdac
xdacn topn bnn8 bnn7 bnn6 bnn5 bnn4 bnn3 bnn2 bnn1 bnn0 dac_hold vref vss cdac

* comparator
xcomparator topp topn phic compp compn vdda vss comparator

* bit drivers
* A high dacp or dacn bit takes the driver gate low, which puts its capacitor on VREF.
xdrivep8 dacp8 vss vss vdda vdda bnp8 sky130_fd_sc_hd__inv_2
xdrivep7 dacp7 vss vss vdda vdda bnp7 sky130_fd_sc_hd__inv_2
xdrivep6 dacp6 vss vss vdda vdda bnp6 sky130_fd_sc_hd__inv_2
xdrivep5 dacp5 vss vss vdda vdda bnp5 sky130_fd_sc_hd__inv_2
xdrivep4 dacp4 vss vss vdda vdda bnp4 sky130_fd_sc_hd__inv_2
xdrivep3 dacp3 vss vss vdda vdda bnp3 sky130_fd_sc_hd__inv_2
xdrivep2 dacp2 vss vss vdda vdda bnp2 sky130_fd_sc_hd__inv_2
xdrivep1 dacp1 vss vss vdda vdda bnp1 sky130_fd_sc_hd__inv_2
xdrivep0 dacp0 vss vss vdda vdda bnp0 sky130_fd_sc_hd__inv_2
xdriven8 dacn8 vss vss vdda vdda bnn8 sky130_fd_sc_hd__inv_2
xdriven7 dacn7 vss vss vdda vdda bnn7 sky130_fd_sc_hd__inv_2
xdriven6 dacn6 vss vss vdda vdda bnn6 sky130_fd_sc_hd__inv_2
xdriven5 dacn5 vss vss vdda vdda bnn5 sky130_fd_sc_hd__inv_2
xdriven4 dacn4 vss vss vdda vdda bnn4 sky130_fd_sc_hd__inv_2
xdriven3 dacn3 vss vss vdda vdda bnn3 sky130_fd_sc_hd__inv_2
xdriven2 dacn2 vss vss vdda vdda bnn2 sky130_fd_sc_hd__inv_2
xdriven1 dacn1 vss vss vdda vdda bnn1 sky130_fd_sc_hd__inv_2
xdriven0 dacn0 vss vss vdda vdda bnn0 sky130_fd_sc_hd__inv_2

* top-plate and phase wiring, estimated
cwtopp topp vss 6f
cwtopn topn vss 6f

.ends hoysar
