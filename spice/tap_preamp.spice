.subckt tap_preamp inp inn outp outn vtail vbp vdd vss
* Placed between each ring node and its tap_buffer, because the buffer's self-biased inverters load a
* ring node with a Miller capacitance that holds it short of the replica's level. The ring then sees a
* 4 um gate instead.

xin1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.7 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ half the stage's W/L at twice its length, for matching
xr2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.7 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdl1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdl2 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half the cell's two tails together
xtl tail vtail vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.5 ad=2.262 as=2.262 pd=16.18 ps=16.18

.ends tap_preamp
