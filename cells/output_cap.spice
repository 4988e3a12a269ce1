* Output capacitor
.subckt output_cap VOUT GND

XC1 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 56 units of 1.8 pF make 100 pF at typical capacitance
XC2 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC3 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC4 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC5 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC6 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC7 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC8 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC9 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC10 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC11 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC12 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC13 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC14 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC15 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC16 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC17 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC18 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC19 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC20 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC21 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC22 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC23 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC24 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC25 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC26 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC27 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC28 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC29 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC30 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC31 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC32 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC33 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC34 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC35 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC36 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC37 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC38 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC39 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC40 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC41 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC42 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC43 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC44 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC45 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC46 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC47 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC48 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC49 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC50 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC51 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC52 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC53 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC54 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC55 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
XC56 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ output unit
.ends
