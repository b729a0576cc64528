# Q and centre check

Made by `kadlocksizer q-check --targets tests/cases/variant_targets.toml --netlist build/variant/ring.spice --clipper-netlist build/variant/clipper.spice --stand-in --work build/q_check_variant --out runs/variant` at tt on the schematic ring, with the harmonic generator at rest
on the stage-1 nodes. Edges are distances from the free-running frequency f0.

| Figure | Value |
|---|---|
| core current | 202.80 uA |
| f0 | 1.19851 GHz |
| I_osc | 130.40 uA |
| free-running mean core voltage, held in the opened loop | 1.1257 V |
| opened-loop Q, core held | 1.195 |
| core voltage in the opened loop at the drive offsets -4%, -2%, +0%, +2%, +4% | 1.1257 1.1257 1.1257 1.1257 1.1257 V |
| ideal injection at f0 | 13 uA into stage1_a, antiphase into stage1_b |
| lower edge | -4.627% (bracket -4.562% to -4.692%, 4 runs) |
| upper edge | +4.366% (bracket +4.301% to +4.432%, 4 runs) |
| locked core voltage at f0 | 1.1267 V |
| locked core voltage at the last locked step below | 1.1255 V at -4.562% |
| locked core voltage at the last locked step above | 1.1262 V at +4.301% |
| measured half-width | 4.497% |
| implied Q | 1.108 |
| implied against opened-loop Q | -7.2%, limit 10% |
| known DC current into each stage-1 node | 10 uA |
| shift predicted by the tool | +3.661% |
| shift from the sampled phase | +3.660% |
| second simulation against prediction | -0.0%, limit 10% |

Verdict: pass.
