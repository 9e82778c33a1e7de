| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bandwidth, sensor current to cell capacitor, track mode | at least 250 | 279.21 | MHz | ss_hot | 279.21 | 415.91 | met on the schematic |
| droop of a held sample over a 4 us readout | at most 5 | 3.07 | mV | ff_hot | 3.07 | 3.07 | met on the schematic |
| TIA loop phase margin | at least 60 | 64.602 | deg | ff_hot temp=0 | 64.602 | 67.302 | met on the schematic |
| controller worst setup slack, slow and fast, 5% derate | at least 0 | 0.4833 | ns | tt | 0.4833 | 0.4833 | met |
| model SNDR, 50 MHz tone of 0.3 V peak-to-peak | at least 42 |  | dB |  |  |  | not measured (stretch) |
| pedestal spread across cells under mismatch, before subtraction | at most 4 | 2.4 | mV | tt sample 2 | 1.2 | 2.4 | met on the schematic (stretch) |
| one held value read after 1 us and after 100 us of idle | at most 1 | 0.0044 | mV | ff_hot | 0.0001 | 0.0044 | met on the schematic |
