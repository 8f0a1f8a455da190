* Multiply-accumulate core
.subckt core a_in0 a_in1 a_in2 a_in3 w_in0 w_in1 w_in2 w_in3 vcm_a vcm_w outp outn vbp vbc
+ write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss

* activation memories
Xma0 a_in0 a0 vcm_a write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem
Xma1 a_in1 a1 vcm_a write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem
Xma2 a_in2 a2 vcm_a write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem
Xma3 a_in3 a3 vcm_a write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem

* weight memories
Xmw0 w_in0 w0 vcm_w write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem_weight
Xmw1 w_in1 w1 vcm_w write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem_weight
Xmw2 w_in2 w2 vcm_w write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem_weight
Xmw3 w_in3 w3 vcm_w write_a write_a_b write_b write_b_b read_a read_a_b read_b read_b_b precharge precharge_b vdd vss amem_weight

* multipliers
Xg0 a0 vcm_a w0 vcm_w outp outn vbp vbc vdd gilbert
Xg1 a1 vcm_a w1 vcm_w outp outn vbp vbc vdd gilbert
Xg2 a2 vcm_a w2 vcm_w outp outn vbp vbc vdd gilbert
Xg3 a3 vcm_a w3 vcm_w outp outn vbp vbc vdd gilbert

* summing loads
Xl outp outn vss load

.ends core
