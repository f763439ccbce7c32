* package, two bond wires of about 1 mm in parallel on each supply, and the pad at the die
* The board supplies are the ideal sources. VSS is the exposed pad and stays the reference.
vvdd vdd_board 0 {vdd}
lbond_vdd vdd_board vdd_bond 0.5n
rbond_vdd vdd_bond VDD 0.1
cpad_vdd VDD 0 1p

vvddpa vddpa_board 0 {vdd}
lbond_vddpa vddpa_board vddpa_bond 0.5n
rbond_vddpa vddpa_bond VDDPA 0.1
cpad_vddpa VDDPA 0 1p
