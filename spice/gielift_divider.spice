* Gielift divider: VHV/5 on TAP from twenty equal res_xhigh_po units
.subckt gielift_divider VHV TAP VSS

* Each unit is its own instance, so the ratio rests on matching alone.

* end dummy, top
XRDUMTOP VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4 $ both ends on VSS, carries no current

* sixteen units above the tap
XR1 ladder1 VHV VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4 $ 0.69 x 317.4 um: about 1.0 MOhm with the heads
XR2 ladder2 ladder1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR3 ladder3 ladder2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR4 ladder4 ladder3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR5 ladder5 ladder4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR6 ladder6 ladder5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR7 ladder7 ladder6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR8 ladder8 ladder7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR9 ladder9 ladder8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR10 ladder10 ladder9 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR11 ladder11 ladder10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR12 ladder12 ladder11 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR13 ladder13 ladder12 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR14 ladder14 ladder13 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR15 ladder15 ladder14 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR16 TAP ladder15 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4

* four units below the tap
XR17 ladder17 TAP VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR18 ladder18 ladder17 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR19 ladder19 ladder18 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4
XR20 VSS ladder19 VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4

* end dummy, bottom
XRDUMBOT VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=317.4 $ both ends on VSS, carries no current

* speed-up capacitor, bottom plate on the stiff VHV node
XC1 TAP VHV sky130_fd_pr__cap_mim_m3_1 W=36.1 L=36.1 $ 2.63 pF, a quarter of the tap load with the ladder's own capacitance

* est. wire
C2 TAP VSS 50f
.ends gielift_divider
