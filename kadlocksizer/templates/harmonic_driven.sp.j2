* HARMONIC GENERATOR
* The buffer's two outputs are in antiphase, each biased for its clipping device. Each canceller takes
* the opposite side's drive about its own bias.
Bsource_na source_na 0 v = {{ clipper["drive.nfet_bias"] }} + v(signal)
Bsource_pa source_pa 0 v = {vdd} - {{ clipper["drive.pfet_bias"] }} + v(signal)
Bsource_nb source_nb 0 v = {{ clipper["drive.nfet_bias"] }} - v(signal)
Bsource_pb source_pb 0 v = {vdd} - {{ clipper["drive.pfet_bias"] }} - v(signal)
Bcancel_na cancel_na 0 v = {{ clipper["drive.cancel_nfet_bias"] }} - v(signal)
Bcancel_pa cancel_pa 0 v = {vdd} - {{ clipper["drive.cancel_pfet_bias"] }} - v(signal)
Bcancel_nb cancel_nb 0 v = {{ clipper["drive.cancel_nfet_bias"] }} + v(signal)
Bcancel_pb cancel_pb 0 v = {vdd} - {{ clipper["drive.cancel_pfet_bias"] }} + v(signal)
Xclipper_a vdd vss source_na source_pa stage1_a clipper
Xclipper_b vdd vss source_nb source_pb stage1_b clipper
Xcanceller_a vdd vss cancel_na cancel_pa stage1_a canceller
Xcanceller_b vdd vss cancel_nb cancel_pb stage1_b canceller
