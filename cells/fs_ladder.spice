.subckt fs_ladder top t2k t1k bot sn smb smi vref vss

* LADDER UNITS, BOTTOM TO TOP
xunit1 bot t1k vss sky130_fd_pr__res_high_po w=5.73 l=16.37 $ 1.00 kohm at tt, sigma 0.22 % at 5.73 um wide
xunit2 t1k t2k vss sky130_fd_pr__res_high_po w=5.73 l=16.37 $ as xunit1
xunit3 t2k middle vss sky130_fd_pr__res_high_po w=5.73 l=16.37 $ as xunit1
xunit4 middle top vss sky130_fd_pr__res_high_po w=5.73 l=16.37 $ as xunit1

* END DUMMIES
xdummylow bot bot vss sky130_fd_pr__res_high_po w=5.73 l=16.37 $ as xunit1, both ends on bot
xdummyhigh top top vss sky130_fd_pr__res_high_po w=5.73 l=16.37 $ as xunit1, both ends on top

* TAP SELECT
xnormal vref sn t2k vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 kohm: the pair's 2 pF gate settles in 2 ns
xmarginblown vref smb top vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnormal
xmarginintact vref smi t1k vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnormal
.ends fs_ladder
