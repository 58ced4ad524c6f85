* =============================================================================
* delay_pair_wires.sp  estimated wire loads of the delay pair's schematic view
* =============================================================================
* The drawn delay pair carries its wiring as extracted capacitance, so the cell
* files hold devices only and are the LVS reference as they stand. The schematic
* view (benches/delay.toml, make delaypair) adds these estimates: python -m
* wadiq.wires writes each group below inside the subcircuit that its '*@' line
* names, into build/spice/delay_pair_schematic.sp. The README compares them with
* the extracted capacitance of each net class.

*@ delay_line
cwa1        a1     vss 4f $ node wire along its cells, 20 um
cwa2        a2     vss 4f $ node wire along its cells, 20 um
cwa3        a3     vss 4f $ node wire along its cells, 20 um
cwa4        a4     vss 4f $ node wire along its cells, 20 um
cwb1        b1     vss 4f $ node wire along its cells, 20 um
cwb2        b2     vss 4f $ node wire along its cells, 20 um
cwb3        b3     vss 4f $ node wire along its cells, 20 um
cwb4        b4     vss 4f $ node wire along its cells, 20 um
cwin1       in1    vss 1f $ 5 um
cwin2       in2    vss 1f $ 5 um
cwstart     start  vss 1f $ 5 um
cwturn1     turn1  vss 1f $ 5 um
cwturn2     turn2  vss 1f $ 5 um
cwturn      turn   vss 1f $ 5 um
cwlast      last   vss 1f $ 5 um
cwout       out    vss 2f $ to phase_buffer, 10 um

*@ phase_buffer
cwibar     ibar   vss 2f $ 10 um
cwibuf     ibuf   vss 2f $ 10 um
cwilow     ilow   vss 2f $ 10 um
cwihigh    ihigh  vss 2f $ 10 um
cwqbar     qbar   vss 2f $ 10 um
cwqbuf     qbuf   vss 2f $ 10 um
cwqlow     qlow   vss 2f $ 10 um
cwqhigh    qhigh  vss 2f $ 10 um
