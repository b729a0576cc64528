* HARMONIC GENERATOR AT REST
* The clipper's mirrors and the canceller load the stage-1 nodes as in the block, with every drive
* held at its bias.
Vrest_n rest_n 0 {{ clipper["drive.nfet_bias"] }}
Vrest_p rest_p 0 {vdd - {{ clipper["drive.pfet_bias"] }}}
Vrest_cancel_n rest_cancel_n 0 {{ clipper["drive.cancel_nfet_bias"] }}
Vrest_cancel_p rest_cancel_p 0 {vdd - {{ clipper["drive.cancel_pfet_bias"] }}}
Xclipper_a vdd vss rest_n rest_p stage1_a clipper
Xclipper_b vdd vss rest_n rest_p stage1_b clipper
Xcanceller_a vdd vss rest_cancel_n rest_cancel_p stage1_a canceller
Xcanceller_b vdd vss rest_cancel_n rest_cancel_p stage1_b canceller
