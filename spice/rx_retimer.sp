* =============================================================================
* rx_retimer.sp  4:8 receive retimer into the rxclk320 domain
* =============================================================================

.subckt rx_retimer q0 q1 q2 q3 ph0 ph1 ph2 ph3 rxclk320 edge_sel
+ byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 vdd vss

* -----------------------------------------------------------------------------
* Local clock buffers
* -----------------------------------------------------------------------------
xmph0_ap      ph0_bar          ph0              vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ same load on every phase
xmph0_an      ph0_bar          ph0              vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ same load on every phase
xmph0_bp      clock0           ph0_bar          vdd              vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ one flop and a gate
xmph0_bn      clock0           ph0_bar          vss              vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ one flop and a gate
xmph1_ap      ph1_bar          ph1              vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ same load on every phase
xmph1_an      ph1_bar          ph1              vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ same load on every phase
xmph1_bp      clock1           ph1_bar          vdd              vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ one flop and a gate, as ph0 and ph3
xmph1_bn      clock1           ph1_bar          vss              vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ one flop and a gate, as ph0 and ph3
xmph2_ap      ph2_bar          ph2              vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ same load on every phase
xmph2_an      ph2_bar          ph2              vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ same load on every phase
xmph2_bp      clock2           ph2_bar          vdd              vdd sg13_lv_pmos w=4u    l=0.13u ng=1 $ eight flops and a gate
xmph2_bn      clock2           ph2_bar          vss              vss sg13_lv_nmos w=2u    l=0.13u ng=1 $ eight flops and a gate
xmph3_ap      ph3_bar          ph3              vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ same load on every phase
xmph3_an      ph3_bar          ph3              vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ same load on every phase
xmph3_bp      clock3           ph3_bar          vdd              vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ one flop and a gate
xmph3_bn      clock3           ph3_bar          vss              vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ one flop and a gate
xmrx_ap       rxclk320_bar     rxclk320         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ small load on the port clock
xmrx_an       rxclk320_bar     rxclk320         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ small load on the port clock
xmrx_bp       rxclock          rxclk320_bar     vdd              vdd sg13_lv_pmos w=4u    l=0.13u ng=1 $ eight output flops
xmrx_bn       rxclock          rxclk320_bar     vss              vss sg13_lv_nmos w=2u    l=0.13u ng=1 $ eight output flops

* -----------------------------------------------------------------------------
* Sampler outputs
* -----------------------------------------------------------------------------
* The flops are dynamic TSPC flops and hold data only while their clocks run.
* Each sampler output is caught three UI after its decision, on the phase
* before its own (q0 on ph3, q1 on ph0, q2 on ph1), and q3 goes straight to
* the group register on ph2. Two UI was too short for a 1 mV decision, which
* takes up to 686 ps at slow process, 1.14 V and -40 C.

xmcatch0_d1   catch0_stack1    q0               vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmcatch0_c1   catch0_latch     clock3           catch0_stack1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmcatch0_d0   catch0_latch     q0               vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmcatch0_pre  catch0_pre       clock3           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmcatch0_x    catch0_pre       catch0_latch     catch0_stack2    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmcatch0_c2   catch0_stack2    clock3           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmcatch0_y1   catch0_bar       catch0_pre       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmcatch0_c3   catch0_bar       clock3           catch0_stack3    vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmcatch0_y0   catch0_stack3    catch0_pre       vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch

xmcatch1_d1   catch1_stack1    q1               vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmcatch1_c1   catch1_latch     clock0           catch1_stack1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmcatch1_d0   catch1_latch     q1               vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmcatch1_pre  catch1_pre       clock0           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmcatch1_x    catch1_pre       catch1_latch     catch1_stack2    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmcatch1_c2   catch1_stack2    clock0           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmcatch1_y1   catch1_bar       catch1_pre       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmcatch1_c3   catch1_bar       clock0           catch1_stack3    vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmcatch1_y0   catch1_stack3    catch1_pre       vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch

xmcatch2_d1   catch2_stack1    q2               vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmcatch2_c1   catch2_latch     clock1           catch2_stack1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmcatch2_d0   catch2_latch     q2               vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmcatch2_pre  catch2_pre       clock1           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmcatch2_x    catch2_pre       catch2_latch     catch2_stack2    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmcatch2_c2   catch2_stack2    clock1           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmcatch2_y1   catch2_bar       catch2_pre       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmcatch2_c3   catch2_bar       clock1           catch2_stack3    vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmcatch2_y0   catch2_stack3    catch2_pre       vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch

* -----------------------------------------------------------------------------
* Current and held groups
* -----------------------------------------------------------------------------
xmgroup0_d1   group0_stack1    catch0_bar       vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmgroup0_c1   group0_latch     clock2           group0_stack1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmgroup0_d0   group0_latch     catch0_bar       vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmgroup0_pre  group0_pre       clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmgroup0_x    group0_pre       group0_latch     group0_stack2    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup0_c2   group0_stack2    clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup0_y1   group0           group0_pre       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmgroup0_c3   group0           clock2           group0_stack3    vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmgroup0_y0   group0_stack3    group0_pre       vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch

xmgroup1_d1   group1_stack1    catch1_bar       vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmgroup1_c1   group1_latch     clock2           group1_stack1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmgroup1_d0   group1_latch     catch1_bar       vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmgroup1_pre  group1_pre       clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmgroup1_x    group1_pre       group1_latch     group1_stack2    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup1_c2   group1_stack2    clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup1_y1   group1           group1_pre       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmgroup1_c3   group1           clock2           group1_stack3    vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmgroup1_y0   group1_stack3    group1_pre       vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch

xmgroup2_d1   group2_stack1    catch2_bar       vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmgroup2_c1   group2_latch     clock2           group2_stack1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmgroup2_d0   group2_latch     catch2_bar       vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmgroup2_pre  group2_pre       clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmgroup2_x    group2_pre       group2_latch     group2_stack2    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup2_c2   group2_stack2    clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup2_y1   group2           group2_pre       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmgroup2_c3   group2           clock2           group2_stack3    vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmgroup2_y0   group2_stack3    group2_pre       vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch

xmgroup3_d1   group3_stack1    q3               vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmgroup3_c1   group3_latch     clock2           group3_stack1    vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmgroup3_d0   group3_latch     q3               vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmgroup3_pre  group3_pre       clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmgroup3_x    group3_pre       group3_latch     group3_stack2    vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup3_c2   group3_stack2    clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmgroup3_y1   group3_bar       group3_pre       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmgroup3_c3   group3_bar       clock2           group3_stack3    vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmgroup3_y0   group3_stack3    group3_pre       vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmgroup3_op   group3           group3_bar       vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output inverter
xmgroup3_on   group3           group3_bar       vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ output inverter

xmheld0_d1    held0_stack1     group0           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmheld0_c1    held0_latch      clock2           held0_stack1     vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmheld0_d0    held0_latch      group0           vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmheld0_pre   held0_pre        clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmheld0_x     held0_pre        held0_latch      held0_stack2     vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld0_c2    held0_stack2     clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld0_y1    held0_bar        held0_pre        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmheld0_c3    held0_bar        clock2           held0_stack3     vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld0_y0    held0_stack3     held0_pre        vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld0_op    held0            held0_bar        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output inverter
xmheld0_on    held0            held0_bar        vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ output inverter

xmheld1_d1    held1_stack1     group1           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmheld1_c1    held1_latch      clock2           held1_stack1     vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmheld1_d0    held1_latch      group1           vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmheld1_pre   held1_pre        clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmheld1_x     held1_pre        held1_latch      held1_stack2     vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld1_c2    held1_stack2     clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld1_y1    held1_bar        held1_pre        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmheld1_c3    held1_bar        clock2           held1_stack3     vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld1_y0    held1_stack3     held1_pre        vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld1_op    held1            held1_bar        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output inverter
xmheld1_on    held1            held1_bar        vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ output inverter

xmheld2_d1    held2_stack1     group2           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmheld2_c1    held2_latch      clock2           held2_stack1     vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmheld2_d0    held2_latch      group2           vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmheld2_pre   held2_pre        clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmheld2_x     held2_pre        held2_latch      held2_stack2     vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld2_c2    held2_stack2     clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld2_y1    held2_bar        held2_pre        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmheld2_c3    held2_bar        clock2           held2_stack3     vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld2_y0    held2_stack3     held2_pre        vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld2_op    held2            held2_bar        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output inverter
xmheld2_on    held2            held2_bar        vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ output inverter

xmheld3_d1    held3_stack1     group3           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmheld3_c1    held3_latch      clock2           held3_stack1     vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmheld3_d0    held3_latch      group3           vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmheld3_pre   held3_pre        clock2           vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmheld3_x     held3_pre        held3_latch      held3_stack2     vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld3_c2    held3_stack2     clock2           vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmheld3_y1    held3_bar        held3_pre        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmheld3_c3    held3_bar        clock2           held3_stack3     vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld3_y0    held3_stack3     held3_pre        vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmheld3_op    held3            held3_bar        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output inverter
xmheld3_on    held3            held3_bar        vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ output inverter

* -----------------------------------------------------------------------------
* Pair latch clock
* -----------------------------------------------------------------------------
* The pair latches open for one UI, either as the groups change after ph2
* (edge_sel low) or half a period later after ph0 (edge_sel high). edge_sel
* takes the copy whose changes lie furthest from the rising edge of rxclk320.

xmselp        edge_sel_bar     edge_sel         vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ static select
xmseln        edge_sel_bar     edge_sel         vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ static select

xmlowp1       window_low_bar   clock2           vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ ph2 and ph1 for edge_sel low
xmlowp2       window_low_bar   clock1           vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ ph2 and ph1 for edge_sel low
xmlowp3       window_low_bar   edge_sel_bar     vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ ph2 and ph1 for edge_sel low
xmlown1       window_low_bar   clock2           low_stack1       vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 $ ph2 and ph1 for edge_sel low
xmlown2       low_stack1       clock1           low_stack2       vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 $ ph2 and ph1 for edge_sel low
xmlown3       low_stack2       edge_sel_bar     vss              vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 $ ph2 and ph1 for edge_sel low

xmhighp1      window_high_bar  clock0           vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ ph0 and ph3 for edge_sel high
xmhighp2      window_high_bar  clock3           vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ ph0 and ph3 for edge_sel high
xmhighp3      window_high_bar  edge_sel         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ ph0 and ph3 for edge_sel high
xmhighn1      window_high_bar  clock0           high_stack1      vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 $ ph0 and ph3 for edge_sel high
xmhighn2      high_stack1      clock3           high_stack2      vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 $ ph0 and ph3 for edge_sel high
xmhighn3      high_stack2      edge_sel         vss              vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 $ ph0 and ph3 for edge_sel high

xmpulsep1     pair_clock       window_low_bar   vdd              vdd sg13_lv_pmos w=3u    l=0.13u ng=1 $ eight pair latches
xmpulsep2     pair_clock       window_high_bar  vdd              vdd sg13_lv_pmos w=3u    l=0.13u ng=1 $ eight pair latches
xmpulsen1     pair_clock       window_low_bar   pulse_stack      vss sg13_lv_nmos w=3u    l=0.13u ng=1 $ eight pair latches
xmpulsen2     pulse_stack      window_high_bar  vss              vss sg13_lv_nmos w=3u    l=0.13u ng=1 $ eight pair latches

* -----------------------------------------------------------------------------
* Pair latches
* -----------------------------------------------------------------------------
xmpair0_d1    pair0_inv        held0            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair0_c1    pair0_inv        pair_clock       pair0_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair0_d0    pair0_stack1     held0            vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair0_a1    pair0            pair0_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair0_c2    pair0            pair_clock       pair0_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair0_a0    pair0_stack2     pair0_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

xmpair1_d1    pair1_inv        held1            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair1_c1    pair1_inv        pair_clock       pair1_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair1_d0    pair1_stack1     held1            vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair1_a1    pair1            pair1_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair1_c2    pair1            pair_clock       pair1_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair1_a0    pair1_stack2     pair1_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

xmpair2_d1    pair2_inv        held2            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair2_c1    pair2_inv        pair_clock       pair2_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair2_d0    pair2_stack1     held2            vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair2_a1    pair2            pair2_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair2_c2    pair2            pair_clock       pair2_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair2_a0    pair2_stack2     pair2_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

xmpair3_d1    pair3_inv        held3            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair3_c1    pair3_inv        pair_clock       pair3_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair3_d0    pair3_stack1     held3            vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair3_a1    pair3            pair3_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair3_c2    pair3            pair_clock       pair3_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair3_a0    pair3_stack2     pair3_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

xmpair4_d1    pair4_inv        group0           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair4_c1    pair4_inv        pair_clock       pair4_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair4_d0    pair4_stack1     group0           vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair4_a1    pair4            pair4_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair4_c2    pair4            pair_clock       pair4_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair4_a0    pair4_stack2     pair4_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

xmpair5_d1    pair5_inv        group1           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair5_c1    pair5_inv        pair_clock       pair5_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair5_d0    pair5_stack1     group1           vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair5_a1    pair5            pair5_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair5_c2    pair5            pair_clock       pair5_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair5_a0    pair5_stack2     pair5_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

xmpair6_d1    pair6_inv        group2           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair6_c1    pair6_inv        pair_clock       pair6_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair6_d0    pair6_stack1     group2           vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair6_a1    pair6            pair6_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair6_c2    pair6            pair_clock       pair6_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair6_a0    pair6_stack2     pair6_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

xmpair7_d1    pair7_inv        group3           vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmpair7_c1    pair7_inv        pair_clock       pair7_stack1     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair7_d0    pair7_stack1     group3           vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ data pull-down
xmpair7_a1    pair7            pair7_inv        vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ output pull-up
xmpair7_c2    pair7            pair_clock       pair7_stack2     vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ open during the pulse
xmpair7_a0    pair7_stack2     pair7_inv        vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ output pull-down

* -----------------------------------------------------------------------------
* Output register
* -----------------------------------------------------------------------------
xmout0_d1     out0_stack1      pair0            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout0_c1     out0_latch       rxclock          out0_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout0_d0     out0_latch       pair0            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout0_pre    out0_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout0_x      out0_pre         out0_latch       out0_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout0_c2     out0_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout0_y1     out0_bar         out0_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout0_c3     out0_bar         rxclock          out0_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout0_y0     out0_stack3      out0_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout0_op     byte0            out0_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout0_on     byte0            out0_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

xmout1_d1     out1_stack1      pair1            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout1_c1     out1_latch       rxclock          out1_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout1_d0     out1_latch       pair1            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout1_pre    out1_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout1_x      out1_pre         out1_latch       out1_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout1_c2     out1_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout1_y1     out1_bar         out1_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout1_c3     out1_bar         rxclock          out1_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout1_y0     out1_stack3      out1_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout1_op     byte1            out1_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout1_on     byte1            out1_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

xmout2_d1     out2_stack1      pair2            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout2_c1     out2_latch       rxclock          out2_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout2_d0     out2_latch       pair2            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout2_pre    out2_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout2_x      out2_pre         out2_latch       out2_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout2_c2     out2_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout2_y1     out2_bar         out2_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout2_c3     out2_bar         rxclock          out2_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout2_y0     out2_stack3      out2_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout2_op     byte2            out2_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout2_on     byte2            out2_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

xmout3_d1     out3_stack1      pair3            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout3_c1     out3_latch       rxclock          out3_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout3_d0     out3_latch       pair3            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout3_pre    out3_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout3_x      out3_pre         out3_latch       out3_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout3_c2     out3_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout3_y1     out3_bar         out3_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout3_c3     out3_bar         rxclock          out3_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout3_y0     out3_stack3      out3_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout3_op     byte3            out3_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout3_on     byte3            out3_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

xmout4_d1     out4_stack1      pair4            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout4_c1     out4_latch       rxclock          out4_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout4_d0     out4_latch       pair4            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout4_pre    out4_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout4_x      out4_pre         out4_latch       out4_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout4_c2     out4_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout4_y1     out4_bar         out4_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout4_c3     out4_bar         rxclock          out4_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout4_y0     out4_stack3      out4_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout4_op     byte4            out4_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout4_on     byte4            out4_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

xmout5_d1     out5_stack1      pair5            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout5_c1     out5_latch       rxclock          out5_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout5_d0     out5_latch       pair5            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout5_pre    out5_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout5_x      out5_pre         out5_latch       out5_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout5_c2     out5_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout5_y1     out5_bar         out5_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout5_c3     out5_bar         rxclock          out5_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout5_y0     out5_stack3      out5_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout5_op     byte5            out5_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout5_on     byte5            out5_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

xmout6_d1     out6_stack1      pair6            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout6_c1     out6_latch       rxclock          out6_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout6_d0     out6_latch       pair6            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout6_pre    out6_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout6_x      out6_pre         out6_latch       out6_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout6_c2     out6_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout6_y1     out6_bar         out6_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout6_c3     out6_bar         rxclock          out6_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout6_y0     out6_stack3      out6_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout6_op     byte6            out6_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout6_on     byte6            out6_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

xmout7_d1     out7_stack1      pair7            vdd              vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ data pull-up
xmout7_c1     out7_latch       rxclock          out7_stack1      vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ opens while clock low
xmout7_d0     out7_latch       pair7            vss              vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ data pull-down
xmout7_pre    out7_pre         rxclock          vdd              vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1 $ precharge
xmout7_x      out7_pre         out7_latch       out7_stack2      vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout7_c2     out7_stack2      rxclock          vss              vss sg13_lv_nmos w=0.8u  l=0.13u ng=1 $ discharge beats stage 3
xmout7_y1     out7_bar         out7_pre         vdd              vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ holds output high
xmout7_c3     out7_bar         rxclock          out7_stack3      vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout7_y0     out7_stack3      out7_pre         vss              vss sg13_lv_nmos w=0.4u  l=0.13u ng=1 $ weak, limits glitch
xmout7_op     byte7            out7_bar         vdd              vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ drives the logic input
xmout7_on     byte7            out7_bar         vss              vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ drives the logic input

* -----------------------------------------------------------------------------
* Wires
* -----------------------------------------------------------------------------
cwclock2       clock2           vss 8f   $ ph2 to eight flops, 40 um
cwrxclock      rxclock          vss 8f   $ rxclk320 to eight flops, 40 um
cwpair_clock   pair_clock       vss 8f   $ pulse to eight latches, 40 um
cwclock0       clock0           vss 3f   $ ph0 to a flop and a gate, 15 um
cwclock1       clock1           vss 3f   $ ph1 to a flop and a gate, 15 um
cwclock3       clock3           vss 3f   $ ph3 to a flop and a gate, 15 um

.ends rx_retimer
