* lilheap output reservoir, 50 pF of stacked MIM

.subckt reservoir VOUT VSS

* stacked MIM units
* Each footprint holds one cap_mim_m3_1 and one cap_mim_m3_2 of 29.7 um x
* 29.7 um (about 1.78 pF each). VOUT is placed on the shared met4 plate and
* met3 and met5 go to VSS, so the outer plates shield VOUT.
XC1A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC1B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC2A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC2B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC3A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC3B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC4A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC4B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC5A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC5B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC6A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC6B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC7A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC7B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC8A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC8B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC9A  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC9B  VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC10A VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC10B VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC11A VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC11B VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC12A VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC12B VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC13A VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC13B VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7
XC14A VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XC14B VSS VOUT sky130_fd_pr__cap_mim_m3_2 w=29.7 l=29.7


.ends reservoir
