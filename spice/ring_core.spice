.subckt ring_core pulse vtail vbp n1p n1n n2p n2n n3p n3n n4p n4n vdd vss

* STAGES
* tails on vtail from the bias block and the DAC, triode loads on vbp from replica_bias
x1 n4n n4p n1p n1n vtail vbp vdd vss delay_cell
x2 n1p n1n n2p n2n vtail vbp vdd vss delay_cell
x3 n2p n2n n3p n3n vtail vbp vdd vss delay_cell
x4 n3p n3n n4p n4n vtail vbp vdd vss delay_cell

* INJECTION
xinj n1p n1n pulse vss inj_pair

* switch dummies held off, equal load on every stage
xdummy2 n2p n2n vss vss inj_pair
xdummy3 n3p n3n vss vss inj_pair
xdummy4 n4p n4n vss vss inj_pair

.ends ring_core
