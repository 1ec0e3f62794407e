* Bench sources of the converter benches (included by the decks; not part of the macro), as the macro meets
* them in use (design review RV5):
*  - VDD = {vdd} from the corner. The bench's own logic (the CLK driver, the co-simulation bridges' cells)
*    runs on a supply of its own, VDDB, so that the macro's current is VDD's alone.
*  - VCM = 0.9 V and VREFP/N = VCM +- 0.25 V (Vref = 0.5 V differential) from ideal sources behind the
*    resistance of a pad and its wiring, 20 ohm each; no decoupling on the bench's side: the macro's switches
*    draw their charge through it.
*  - INP, INN: each deck drives the nodes INPS and INNS; the input reaches the macro through a driver's source
*    impedance of 1 kohm per side.
*  - CLK: 250 kHz, 2 ns edges, from a kit inverter (hd inv_2): rising at 0.5 us + k 4 us, falling at
*    2.5 us + k 4 us.
* Supply and references rise from 0 V in t_up, a power-up that each deck sets (.param t_up; 0.2 us but in the
* poweron bench): every bench starts from all nodes at 0 V (uic), and a step from 0 V to VDD at t = 0 sent
* ngspice onto a path of tiny steps (Laufold design failures, item 8). VDDB rises in 0.2 us in every bench.
VDD  VDD 0 PWL(0 0 {t_up} {vdd})
VSS  VSS 0 0
VDDB VDDB 0 PWL(0 0 0.2u {vdd})
VCM  VCMS 0 PWL(0 0 {t_up} 0.9)
RCM  VCMS VCM 20
VRP  VREFPS 0 PWL(0 0 {t_up} 1.15)
RRP  VREFPS VREFP 20
VRN  VREFNS 0 PWL(0 0 {t_up} 0.65)
RRN  VREFNS VREFN 20
RSP  INPS INP 1k
RSN  INNS INN 1k
VCLK CLKS 0 PULSE({vdd} 0 0.5u 2n 2n 1.998u 4u)
XCLK CLKS 0 0 VDDB VDDB CLK sky130_fd_sc_hd__inv_2
