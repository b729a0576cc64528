# Q and centre check

Made by `kadlocksizer q-check` at tt on the schematic ring, with the harmonic generator at rest
on the stage-1 nodes. Edges are distances from the free-running frequency f0.

| Figure | Value |
|---|---|
| core current | 211.84 uA |
| f0 | 1.19876 GHz |
| I_osc | 125.75 uA |
| free-running mean core voltage, held in the opened loop | 1.1747 V |
| opened-loop Q, core held | 1.263 |
| core voltage in the opened loop at the drive offsets -4%, -2%, +0%, +2%, +4% | 1.1747 1.1747 1.1747 1.1747 1.1747 V |
| ideal injection at f0 | 13 uA into stage1_a, antiphase into stage1_b |
| lower edge | -4.540% (bracket -4.476% to -4.604%, 4 runs) |
| upper edge | +4.412% (bracket +4.348% to +4.476%, 4 runs) |
| locked core voltage at f0 | 1.1773 V |
| locked core voltage at the last locked step below | 1.1739 V at -4.476% |
| locked core voltage at the last locked step above | 1.1761 V at +4.348% |
| measured half-width | 4.476% |
| implied Q | 1.155 |
| implied against opened-loop Q | -8.6%, limit 10% |
| known DC current into each stage-1 node | 10 uA |
| shift predicted by the tool | +3.558% |
| shift from the sampled phase | +3.561% |
| second simulation against prediction | +0.1%, limit 10% |

Verdict: pass.
