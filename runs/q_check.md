# Q and centre check

Made by `kadlocksizer q-check` at tt on the schematic ring, with the harmonic generator at rest
on the stage-1 nodes. Edges are distances from the free-running frequency f0.

| Figure | Value |
|---|---|
| core current | 206.17 uA |
| f0 | 1.19834 GHz |
| I_osc | 118.35 uA |
| free-running mean core voltage, held in the opened loop | 1.1690 V |
| opened-loop Q, core held | 1.258 |
| core voltage in the opened loop at the drive offsets -4%, -2%, +0%, +2%, +4% | 1.1691 1.1691 1.1691 1.1691 1.1691 V |
| ideal injection at f0 | 13 uA into stage1_a, antiphase into stage1_b |
| lower edge | -4.569% (bracket -4.501% to -4.637%, 4 runs) |
| upper edge | +4.433% (bracket +4.365% to +4.501%, 4 runs) |
| locked core voltage at f0 | 1.1718 V |
| locked core voltage at the last locked step below | 1.1685 V at -4.501% |
| locked core voltage at the last locked step above | 1.1708 V at +4.365% |
| measured half-width | 4.501% |
| implied Q | 1.220 |
| implied against opened-loop Q | -3.0%, limit 10% |
| known DC current into each stage-1 node | 10 uA |
| shift predicted by the tool | +3.608% |
| shift from the sampled phase | +3.614% |
| second simulation against prediction | +0.2%, limit 10% |

Verdict: pass.
