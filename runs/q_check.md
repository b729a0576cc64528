# Q and centre check

Made by `kadlocksizer q-check` at tt on the schematic ring, with the harmonic generator at rest
on the stage-1 nodes. Edges are distances from the free-running frequency f0.

| Figure | Value |
|---|---|
| core current | 220.89 uA |
| f0 | 1.19934 GHz |
| I_osc | 135.52 uA |
| free-running mean core voltage, held in the opened loop | 1.1822 V |
| opened-loop Q, core held | 1.267 |
| core voltage in the opened loop at the drive offsets -4%, -2%, +0%, +2%, +4% | 1.1822 1.1822 1.1822 1.1822 1.1822 V |
| ideal injection at f0 | 13 uA into stage1_a, antiphase into stage1_b |
| lower edge | -4.317% (bracket -4.258% to -4.376%, 4 runs) |
| upper edge | +4.198% (bracket +4.139% to +4.258%, 4 runs) |
| locked core voltage at f0 | 1.1847 V |
| locked core voltage at the last locked step below | 1.1818 V at -4.258% |
| locked core voltage at the last locked step above | 1.1838 V at +4.139% |
| measured half-width | 4.258% |
| implied Q | 1.127 |
| implied against opened-loop Q | -11.1%, limit 10% |
| known DC current into each stage-1 node | 10 uA |
| shift predicted by the tool | +3.592% |
| shift from the sampled phase | +3.590% |
| second simulation against prediction | -0.0%, limit 10% |

Verdict: miss.
- q-check miss: implied Q 1.127 against opened-loop Q 1.267, -11.1%, beyond the 10% limit
