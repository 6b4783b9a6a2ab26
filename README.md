# Hohscal

Hohscal is a rate-scaled bias generator for the switched-capacitor ADC of a
wearable biopotential chip, on SKY130 (sky130A). Its three output currents
follow the ADC's conversion clock from 2 to 20 MHz and track the chip's MIM
capacitance, so that the ADC's amplifiers draw only the current that their
load and rate need. The unit output is

    I = C_B * f_CLK * V_BIAS = 2 pF * 10 MHz * 0.5 V = 10 uA

and the other two outputs are 2/3 and 1/3 of it.

The technique is the switched-capacitor bias current circuit of *A 12-bit,
110 MS/s pipeline ADC in 0.18 um digital CMOS*, section 3 (its Fig. 3 and
equation 1), ported to SKY130 as described in [What the port changed](#what-the-port-changed).

```
            +-----------+ V_BIAS 0.5 V  +--------------------------- core ---------------------------+
 vdd ------>|  bandgap  |-------------->| ota: folded cascode, PMOS pair --gate--+--> M0 (3 cells)     |
            | Banba +   |--bias currents|      ^ sense           Rz + Cc <--BIAS |    + cascode -> BIAS |
            | start-up  |--bandgap_ok   |      |                                 +-R_F--> mirror gates |--> iout_unit       (3 cells)
            +-----------+               |   sc_resistor: C_B (8 MIM units) + switches, C_H = 20 pF   |--> iout_two_thirds  (2 cells)
 clk (2-20 MHz) -> clock_gen -phi1/phi2->                                                             |--> iout_one_third   (1 cell)
 run ------------^                      +-------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Getting started

You need the sign-off command `signoff`, ngspice, the sky130A kit under
$PDK_ROOT, tclsh with tcllib, and make. `signoff` is a tool that the project
needs. It judges every figure against the specification, and only its last
line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that
failed is on the pending list in signoff/pending, which `make test` prints.

```
make sim     # function bench at tt, prints the three output currents
make test    # everything that CI runs: sign-off, bench times, pending list, tests
```

`make bench BENCH=loop CORNER=slow_cold` runs one bench at one corner.

## Signals

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -20 to 85 C |
| clk | input | conversion clock, 2 to 20 MHz, CMOS levels, duty 45 to 55 % |
| run | input | high lets the clock through; low holds phi1 low and phi2 high, and the outputs fall to zero |
| bandgap_ok | output | high once the reference core carries current |
| iout_unit | output | sources C_B * f_CLK * V_BIAS (10 uA at 10 MHz) |
| iout_two_thirds | output | sources 2/3 of the unit output |
| iout_one_third | output | sources 1/3 of the unit output |

The output current depends slightly on the clock's duty cycle, because the
OTA regulates the mean of BIAS while the current follows the voltage on C_B
when phi1 opens. You must therefore supply a clock whose duty lies between
45 and 55 %; the unit output is held to its 3 % limit at both ends of that
range.

The controller (bias_ctrl, with ports rst_n, en and ready) is not built yet,
so run and bandgap_ok are ports of the top level for now. When it is built,
en low and bandgap_ok low will clear its synchronisers and its settle counter
at once, en low will also clear run, and only the release will be
synchronised, so that an en pulse while clk is stopped still restarts the
count of 4096 cycles before ready.

## How it works


The OTA holds node BIAS at V_BIAS. C_B is charged from BIAS while phi1 is
high and emptied to vss while phi2 is high, so BIAS sees a resistance of
1/(f_CLK * C_B). The pass device M0 supplies that current, and the mirror
bank copies M0 in the ratios 1 : 2/3 : 1/3. Only the top plate of C_B
switches; its bottom plate stays on vss. C_H (20 pF, ten times C_B) keeps the
BIAS ripple near 48 mV peak to peak.

The OTA is a folded cascode whose output is the gate of M0, so the OTA and
M0 form a two-stage amplifier. Its compensation capacitor Cc senses BIAS
through Rz, which gives the Cc path a pole at 400 kHz. The pass gate then
sees little of the BIAS ripple, which M0 would otherwise rectify into a
current that the filtered mirrors do not copy. R_F with C_F filters the
mirror gates at about 60 kHz.

## Blocks

| block | file | contents |
|---|---|---|
| bandgap | cells/bandgap.spice | current-mode Banba reference with its two-stage amplifier and start-up, V_BIAS, bias currents, bandgap_ok |
| ota | cells/ota.spice | folded-cascode error amplifier, Rz and Cc |
| mirror_bank | cells/mirror_bank.spice | M0, output cells, cascodes, R_F and C_F |
| sc_resistor | cells/sc_resistor.spice | C_B and its two switches |
| clock_gen | cells/clock_gen.spice | sky130_fd_sc_hd cells: buffer, run gate, NOR-latch non-overlap, drivers |
| core | cells/core.spice | ota, mirror_bank, sc_resistor and C_H |
| hohscal | cells/hohscal.spice | bandgap, clock_gen and core, and the clock generator's supply filter |

## What the port changed

| published circuit | Hohscal | why |
|---|---|---|
| 0.18 um CMOS, bias for pipeline stages at 20 to 140 MS/s | SKY130, 2 to 20 MHz | the ADC of a wearable chip runs slower |
| two-stage Miller OTA driving M0 | folded-cascode first stage with a PMOS pair of L = 0.5 um, well on the common source | a 0.5 V input common mode leaves no headroom for a long PMOS pair at 1.62 V and -20 C |
| Miller capacitor | Cc from BIAS through Rz (pole at 400 kHz) | keeps the clock ripple off the pass gate |
| C_B of unspecified type | cap_mim_m3_1 units of 11.03 um, bottom plate on vss | tracks the ADC's MIM sampling capacitors |
| V_BIAS from the chip's bandgap | own current-mode bandgap with start-up | the IP stands alone |
