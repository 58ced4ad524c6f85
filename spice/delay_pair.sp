* =============================================================================
* delay_pair.sp  I and Q delay lines with their phase buffer
* =============================================================================

.subckt delay_pair in_i in_q ph0 ph1 ph2 ph3
+ ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss

xline_i  in_i out_i ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 vdd vss delay_line
xline_q  in_q out_q cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 vdd vss delay_line
xphases  out_i out_q ph0 ph1 ph2 ph3 vdd vss                  phase_buffer

.ends delay_pair
