* Bench references and supply for the converter benches (included by the decks; not part of the macro).
* VCM = 0.9 V, VREFP/N = VCM +- 0.25 V (Vref = 0.5 V differential), VDD = {vdd} from the corner.
* Supply and references rise from 0 V in 0.2 us, a power-up: every bench starts from all nodes at 0 V (uic), and
* a step from 0 V to VDD at t = 0 sent ngspice onto a path of tiny steps (Laufold design failures, item 8).
VDD  VDD 0 PWL(0 0 0.2u {vdd})
VSS  VSS 0 0
VCM  VCM 0 PWL(0 0 0.2u 0.9)
VRP  VREFP 0 PWL(0 0 0.2u 1.15)
VRN  VREFN 0 PWL(0 0 0.2u 0.65)
* CLK: 250 kHz, rising at 0.5 us + k 4 us, falling at 2.5 us + k 4 us, 2 ns edges
VCLK CLK 0 PULSE(0 {vdd} 0.5u 2n 2n 1.998u 4u)
