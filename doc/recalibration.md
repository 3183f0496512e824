# Recalibration across supply and temperature

A die calibrates once, at whatever supply and temperature it has at power-up, and then runs across the whole
range. `make recal` (`runs/recal.py`) calibrates the split bench's two mismatch samples at one corner of supply
and temperature and checks the opposite corner with the code each sample chose: the 64-cycle pattern (without
mismatch and in the same samples) and the split in the same samples. The runs below were made on commit cf5e15a,
2026-12-24, at ss only: the extracted slice in all 16 columns, with the control block as it stood before the
wordline and sense-enable repair and the standby attempts. The ff half and the second sample's pattern did not
finish in this session and were stopped, so they are not recorded.

| Calibrated at | Checked at | Sample | Code (fail, trim) | Split at calibration | Split at check | Pattern at check |
|---|---|---|---|---|---|---|
| 1.08 V, -20 C | 1.32 V, 85 C | 1 | 3, 5 | 141.2 mV | 214.2 mV | 512 bits, and 512 without mismatch |
| 1.08 V, -20 C | 1.32 V, 85 C | 2 | 4, 6 | 261.3 mV | not run (trim 6) | not run |
| 1.08 V, 85 C | 1.32 V, -20 C | 1 | 3, 5 | 175.0 mV | 171.5 mV | 511 bits, and 512 without mismatch |
| 1.08 V, 85 C | 1.32 V, -20 C | 2 | 3, 5 | 147.8 mV | 143.8 mV | not run |
| 1.32 V, -20 C | 1.08 V, 85 C | 1 | 3, 5 | 171.5 mV | 175.0 mV | 510 bits, and 512 without mismatch |
| 1.32 V, -20 C | 1.08 V, 85 C | 2 | 3, 5 | 143.8 mV | 147.8 mV | not run |
| 1.32 V, 85 C | 1.08 V, -20 C | 1 | 3, 5 | 214.2 mV | 141.2 mV | **468 bits, 16 Q bits moved in writes**; 512 without mismatch |
| 1.32 V, 85 C | 1.08 V, -20 C | 2 | 3, 5 | 183.7 mV | 114.9 mV | not run |

Every sample chose the same code at three of the four points, and the split at the opposite point stayed above
the 80 mV of the split rows (114.9 mV at the least, calibrated hot at high supply and checked cold at low supply,
where the line runs fastest against the cell). The pattern without mismatch read every bit at every check. The
pattern in mismatch sample 1 lost bits at three checks, worst when calibrated at 1.32 V, 85 C and run at 1.08 V,
-20 C. The pattern in that sample was not run at its own calibration corner, so these runs do not yet tell a
recalibration failure from a failure of that sample at any corner; that run comes first when `make recal` is
repeated on the current control block. Until then no recalibration rule is given.
