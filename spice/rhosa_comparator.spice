* RHOSA StrongARM comparator with an SR output latch

.subckt rhosa_comparator inp inn clk outp outn vdd vss

* INPUT PAIR
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 $ narrow, so the pair integrates for 1 to 2 ns
xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 $ 4 um2 for offset, Cgd small against the 9.5 pF plates
xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 $ matches xinp

* INTEGRATION CAPACITORS
* The pair integrates its noise on these nodes, so their capacitance sets the
* input-referred noise. Each costs about 0.24 pC a decision.
xcintp dinp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, for about 270 uV rms at ff_hot
xcintn dinn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches xcintp

* REGENERATION
xregp setn rstn dinp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ small for a short regeneration time constant
xregn rstn setn dinn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ matches xregp
xloadp setn rstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ restores the winning side to vdd
xloadn rstn setn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ matches xloadp

* RESET
xresetp dinp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ recharges 150 fF well inside the 31 ns reset
xresetn dinn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ matches xresetp
xresets setn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ minimum, light node
xresetr rstn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ minimum, light node

* BUFFERS
* Two inverters a side keep the SR latch off setn and rstn. Driven directly,
* the latch loads the two nodes unequally, and its state then outweighs a
* 0.2 mV input.
xsetinvp set setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ minimum load on setn
xsetinvn set setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum load on setn
xrstinvp rst rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ matches xsetinvp
xrstinvn rst rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ matches xsetinvn
xsetbufp setn_buf set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ drives two latch gates
xsetbufn setn_buf set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum
xrstbufp rstn_buf rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ matches xsetbufp
xrstbufn rstn_buf rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ matches xsetbufn

* SR LATCH
xoutpsetp outp setn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ minimum
xoutpholdp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ minimum
xoutpholdn outp outn set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ doubled for the series stack
xoutpsetn set_stack setn_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ doubled for the series stack
xoutnrstp outn rstn_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ mirror of xoutpsetp
xoutnholdp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ mirror of xoutpholdp
xoutnholdn outn outp rst_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ mirror of xoutpholdn
xoutnrstn rst_stack rstn_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ mirror of xoutpsetn

.ends rhosa_comparator
