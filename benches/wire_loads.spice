* Estimated wire loads of the column's control and bias lines
* Used by the power split bench, which wires the column's blocks itself.
* The model's block decks carry none, as the column bench carries none, and
* the drawn column macro holds the real wires.
Cwwa write_a 0 20f
Cwwab write_a_b 0 20f
Cwwb write_b 0 20f
Cwwbb write_b_b 0 20f
Cwra read_a 0 20f
Cwrab read_a_b 0 20f
Cwrb read_b 0 20f
Cwrbb read_b_b 0 20f
Cwpc precharge 0 20f
Cwpcb precharge_b 0 20f
Cwrr reset 0 5f
Cwrrb reset_b 0 5f
Cwdn down 0 5f
Cwvbp vbp 0 20f
Cwvbc vbc 0 20f
