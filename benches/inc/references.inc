* Bench references and supply for the converter benches (included by the decks; not part of the macro).
* VCM = 0.9 V, VREFP/N = VCM +- 0.25 V (Vref = 0.5 V differential), VDD = {vdd} from the corner.
VDD  VDD 0 {vdd}
VSS  VSS 0 0
VCM  VCM 0 0.9
VRP  VREFP 0 1.15
VRN  VREFN 0 0.65
* CLK: 250 kHz, rising at 0.5 us + k 4 us, falling at 2.5 us + k 4 us, 2 ns edges
VCLK CLK 0 PULSE(0 {vdd} 0.5u 2n 2n 1.998u 4u)
