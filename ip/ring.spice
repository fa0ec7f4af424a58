* Four-stage differential ring, crossed once from stage 4 to stage 1
.include delay_cell.spice

.subckt ring s1p s1n s2p s2n s3p s3n s4p s4n vbn vbp enb vdd vss
x1 s4n s4p s1p s1n vbn vbp enb vdd vss delay_cell
x2 s1p s1n s2p s2n vbn vbp enb vdd vss delay_cell
x3 s2p s2n s3p s3n vbn vbp enb vdd vss delay_cell
x4 s3p s3n s4p s4n vbn vbp enb vdd vss delay_cell

* WIRE LOAD
* estimated wire load, about 25 um of metal a node; dropped once the core is extracted
cw1p s1p vss 3f
cw1n s1n vss 3f
cw2p s2p vss 3f
cw2n s2n vss 3f
cw3p s3p vss 3f
cw3n s3n vss 3f
cw4p s4p vss 5f
cw4n s4n vss 5f
.ends ring
