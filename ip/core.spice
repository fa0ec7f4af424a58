* Ring and replica bias, the drawn part of the VCO
.include ring.spice
.include replica_bias.spice

.subckt core s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vota vrep enb vdd vss
xring s1p s1n s2p s2n s3p s3n s4p s4n vbn vbp enb vdd vss ring
xbias vbn vboost vref vbp vota vrep enb vdd vss replica_bias
.ends core
