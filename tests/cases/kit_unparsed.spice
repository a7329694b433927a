* one refused line in each cell

.subckt capacitor A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
C0 Y VGND 1f
.ends

.subckt nested A Y VGND VNB VPB VPWR
X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.ends

.subckt fingers A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2
.ends

.subckt areas A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.3
.ends

.subckt expression A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends

.subckt suffix A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65um l=0.15
.ends

.subckt no_width A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ends

.subckt three_nodes A Y VGND
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt empty A Y
.ends
