# Q and centre check

Made by `kadlocksizer q-check` at tt on the schematic ring, with the harmonic generator at rest
on the stage-1 nodes. Edges are distances from the free-running frequency f0.

| Figure | Value |
|---|---|
| core current | 219.93 uA |
| f0 | 1.19927 GHz |
| I_osc | 135.06 uA |
| free-running mean core voltage, held in the opened loop | 1.1818 V |
| opened-loop Q, core held | 1.270 |
| core voltage in the opened loop at the drive offsets -4%, -2%, +0%, +2%, +4% | 1.1818 1.1818 1.1818 1.1818 1.1818 V |
| ideal injection at f0 | 13 uA into stage1_a, antiphase into stage1_b |
| lower edge | -4.441% (bracket -4.382% to -4.500%, 4 runs) |
| upper edge | +4.323% (bracket +4.264% to +4.382%, 4 runs) |
| locked core voltage at f0 | 1.1842 V |
| locked core voltage at the last locked step below | 1.1809 V at -4.382% |
| locked core voltage at the last locked step above | 1.1830 V at +4.264% |
| measured half-width | 4.382% |
| implied Q | 1.098 |
| implied against opened-loop Q | -13.5%, limit 10% |
| known DC current into each stage-1 node | 10 uA |
| shift predicted by the tool | +3.513% |
| shift from the sampled phase | +3.513% |
| second simulation against prediction | +0.0%, limit 10% |

Verdict: miss.
- q-check miss: implied Q 1.098 against opened-loop Q 1.270, -13.5%, beyond the 10% limit
