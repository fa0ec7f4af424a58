* Four-stage differential ring, crossed once from stage 4 to stage 1
.include delay_cell.spice

.subckt ring s1p s1n s2p s2n s3p s3n s4p s4n vbn vbp enb vdd vss
x1 s4n s4p s1p s1n vbn vbp enb vdd vss delay_cell
x2 s1p s1n s2p s2n vbn vbp enb vdd vss delay_cell
x3 s2p s2n s3p s3n vbn vbp enb vdd vss delay_cell
x4 s3p s3n s4p s4n vbn vbp enb vdd vss delay_cell

.ends ring
