# Start sizes of the 16T cell

## 1 Sizes

The 16T cell holds a ternary entry in two 6T storage cells and compares it with the search lines through two series NMOS stacks that end at the word's MLp node. Storage cell 1 is high when the entry is 1 and storage cell 0 when the entry is 0, and both are low for X. The stack ML, Q1, SLB, MLp conducts when the entry is 1 and the key 0, and the stack ML, Q0, SL, MLp when the entry is 0 and the key 1. A masked column keeps both search lines low, so neither stack conducts.

The start sizes below come from the short hand calculation of section 2. The sizer's equations (the sizing document, section 2) arrive at the same storage sizes, and it holds the compare stacks at these.

| Device | Instances | W (um) | L (um) |
|---|---|---|---|
| pull-down NMOS | pd1, pd1b, pd0, pd0b | 0.30 | 0.13 |
| pull-up PMOS | pu1, pu1b, pu0, pu0b | 0.15 | 0.13 |
| access NMOS | ax1, ax1b, ax0, ax0b | 0.20 | 0.13 |
| compare data NMOS | cd1, cd0 | 0.30 | 0.13 |
| compare search NMOS | cs1, cs0 | 0.30 | 0.13 |

Every length is the kit's minimum (Gat.a1, Gat.a2), and the pull-up is drawn at the minimum Activ width (Act.a).

## 2 Hand calculation

The device figures below were taken from one ngspice operating-point run at tt, 27 C and 1.08 V (cornerMOSlv.lib, PSP 103.6), with the threshold read at 100 nA per square.

| Figure | NMOS 0.30/0.13 | NMOS 0.20/0.13 | PMOS 0.15/0.13 |
|---|---|---|---|
| threshold (V) | 0.350 | | -0.349 |
| saturation current at 1.08 V (uA) | 85.4 | 65.4 | 35.2 |

Hold stability is set by the inverter pair alone, because the word line is low. With a velocity-limited drain current that grows about linearly with overdrive, the switching threshold of one inverter is

    VM = (VDD - |Vtp| + r Vtn) / (1 + r),   r = Ipd / Ipu = 85.4 / 35.2 = 2.43

which gives VM = 0.46 V at 1.08 V. For a pair of high-gain inverters each lobe of the butterfly is bounded by min(VM, VDD - VM) = 0.46 V, and a finite gain takes a few tens of millivolts off that. The start sizes therefore expect a hold SNM near 0.4 V, about twice the 200 mV row, and leave the sizer room to shrink the storage cell.

A write pulls the high node down through the access device against the pull-up. The access device carries 65.4 uA against 35.2 uA of the pull-up, a ratio of 1.9, so a write succeeds with margin. The pull-down is 1.5 times as wide as the access device, which keeps the cell stable should a word line rise while its bit lines float high. The cell has no read port, so no tighter read ratio is needed.

The compare stacks are drawn at 0.30/0.13, the stack for which the early-predict scheme's MLp ceiling was first estimated. They stay there until the hand model and the sizer size them against the delay, energy and margin rows.

## 3 Check against simulation

The hold SNM bench on the extracted cell gave 448.9 mV at tt and 1.08 V, inside the 0.40 to 0.46 V expected above. Over the seven corners the figure lies between 389.9 mV (ff_hot) and 487.0 mV (ss_cold). These figures come from `signoff run signoff/tcam.toml` of 2026-12-21 (report in build/signoff/tcam/spec/values.csv).
