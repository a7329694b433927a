* forms that are read

.subckt forms A Y VGND VNB VPB
+ VPWR
* wide before narrow
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u

* narrow before wide, in other number and parameter forms
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.64
X3 n1 A
+ VPWR VPB sky130_fd_pr__pfet_01v8_hvt W = 1.12 L = 0.15 $ split over two lines
X4 Y n1 VGND VNB sky130_fd_pr__special_nfet_01v8 w=3.6e-1 l=1.5e-1 ; special bin

* passives keep their own geometry
XR0 VGND n2 sky130_fd_pr__res_generic_po w=480000u l=45000u
XD0 VNB A sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11
.ENDS
