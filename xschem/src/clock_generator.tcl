ports {vdd io} {vss io} {clk in} {bit in} {p1 out} {p1b out} {p1d out} {p1db out} {p2 out} {p2b out} {p2d out} {p2db out} {ch out} {chb out} {dp out} {dpb out} {dn out} {dnb out} {cmp out}

# CLOCK INPUT BUFFER
nmos MCI1N clk_inv clk vss vss {w=1u l=0.45u ng=1} "small load on the pad line"
pmos MCI1P clk_inv clk vdd vdd {w=2u l=0.4u ng=1} "twice NMOS for a centred threshold"
nmos MCI2N clk_buf clk_inv vss vss {w=1u l=0.45u ng=1} "drives one NOR input"
pmos MCI2P clk_buf clk_inv vdd vdd {w=2u l=0.4u ng=1} "twice NMOS for a centred threshold"
nmos MBI1N bit_inv bit vss vss {w=1u l=0.45u ng=1} "drives two NAND inputs"
pmos MBI1P bit_inv bit vdd vdd {w=2u l=0.4u ng=1} "twice NMOS for a centred threshold"

# NON-OVERLAP NOR PAIR
# Each NOR waits for the delayed phase of the other side, so p1d never overlaps p2 and p2d
# never overlaps p1.
nmos MN1A p1_nor clk_inv vss vss {w=1u l=0.45u ng=1} "parallel pull-down, light load"
nmos MN1B p1_nor p2_late vss vss {w=1u l=0.45u ng=1} "parallel pull-down, light load"
pmos MN1C p1_stack clk_inv vdd vdd {w=4u l=0.4u ng=1} "series pull-up, doubled width"
pmos MN1D p1_nor p2_late p1_stack vdd {w=4u l=0.4u ng=1} "series pull-up, doubled width"
nmos MN2A p2_nor clk_buf vss vss {w=1u l=0.45u ng=1} "parallel pull-down, light load"
nmos MN2B p2_nor p1_late vss vss {w=1u l=0.45u ng=1} "parallel pull-down, light load"
pmos MN2C p2_stack clk_buf vdd vdd {w=4u l=0.4u ng=1} "series pull-up, doubled width"
pmos MN2D p2_nor p1_late p2_stack vdd {w=4u l=0.4u ng=1} "series pull-up, doubled width"

# PHASE BUFFERS
nmos MB1AN p1_inv p1_nor vss vss {w=1u l=0.45u ng=1} "first taper stage"
pmos MB1AP p1_inv p1_nor vdd vdd {w=2u l=0.4u ng=1} "first taper stage"
nmos MB1BN p1_int p1_inv vss vss {w=2u l=0.45u ng=1} "drives drivers, delay line, latch"
pmos MB1BP p1_int p1_inv vdd vdd {w=4u l=0.4u ng=1} "drives drivers, delay line, latch"
nmos MB2AN p2_inv p2_nor vss vss {w=1u l=0.45u ng=1} "first taper stage"
pmos MB2AP p2_inv p2_nor vdd vdd {w=2u l=0.4u ng=1} "first taper stage"
nmos MB2BN p2_int p2_inv vss vss {w=2u l=0.45u ng=1} "drives drivers, delay line, latch"
pmos MB2BP p2_int p2_inv vdd vdd {w=4u l=0.4u ng=1} "drives drivers, delay line, latch"

# P1 TO P1D DELAY LINE
# The delay lines are loaded with MOS gate capacitance. With cap_cmim loads on these nodes
# the DC operating point did not converge.
nmos MD1AN p1_slow1 p1_int vss vss {w=0.5u l=2u ng=1} "long channel sets the delay"
pmos MD1AP p1_slow1 p1_int vdd vdd {w=1u l=2u ng=1} "long channel sets the delay"
nmos MD1AC vss p1_slow1 vss vss {w=3u l=2u ng=1} "gate capacitance, high half of swing"
pmos MD1AK vdd p1_slow1 vdd vdd {w=3u l=2u ng=1} "gate capacitance, low half of swing"
nmos MD1BN p1_slow2 p1_slow1 vss vss {w=0.5u l=2u ng=1} "long channel sets the delay"
pmos MD1BP p1_slow2 p1_slow1 vdd vdd {w=1u l=2u ng=1} "long channel sets the delay"
nmos MD1BC vss p1_slow2 vss vss {w=3u l=2u ng=1} "gate capacitance, high half of swing"
pmos MD1BK vdd p1_slow2 vdd vdd {w=3u l=2u ng=1} "gate capacitance, low half of swing"
nmos MD1CN p1d_inv p1_slow2 vss vss {w=1u l=0.45u ng=1} "squares up the slow edge"
pmos MD1CP p1d_inv p1_slow2 vdd vdd {w=2u l=0.4u ng=1} "squares up the slow edge"
nmos MD1DN p1d_int p1d_inv vss vss {w=2u l=0.45u ng=1} "drives the p1d driver pair"
pmos MD1DP p1d_int p1d_inv vdd vdd {w=4u l=0.4u ng=1} "drives the p1d driver pair"

# P2 TO P2D DELAY LINE
nmos MD2AN p2_slow1 p2_int vss vss {w=0.5u l=2u ng=1} "long channel sets the delay"
pmos MD2AP p2_slow1 p2_int vdd vdd {w=1u l=2u ng=1} "long channel sets the delay"
nmos MD2AC vss p2_slow1 vss vss {w=3u l=2u ng=1} "gate capacitance, high half of swing"
pmos MD2AK vdd p2_slow1 vdd vdd {w=3u l=2u ng=1} "gate capacitance, low half of swing"
nmos MD2BN p2_slow2 p2_slow1 vss vss {w=0.5u l=2u ng=1} "long channel sets the delay"
pmos MD2BP p2_slow2 p2_slow1 vdd vdd {w=1u l=2u ng=1} "long channel sets the delay"
nmos MD2BC vss p2_slow2 vss vss {w=3u l=2u ng=1} "gate capacitance, high half of swing"
pmos MD2BK vdd p2_slow2 vdd vdd {w=3u l=2u ng=1} "gate capacitance, low half of swing"
nmos MD2CN p2d_inv p2_slow2 vss vss {w=1u l=0.45u ng=1} "squares up the slow edge"
pmos MD2CP p2d_inv p2_slow2 vdd vdd {w=2u l=0.4u ng=1} "squares up the slow edge"
nmos MD2DN p2d_int p2d_inv vss vss {w=3u l=0.45u ng=1} "drives three NAND gates"
pmos MD2DP p2d_int p2d_inv vdd vdd {w=6u l=0.4u ng=1} "drives three NAND gates"

# GAP DELAY FROM P1D
nmos MG1AN p1_gap1 p1d vss vss {w=0.5u l=2u ng=1} "long channel sets the gap"
pmos MG1AP p1_gap1 p1d vdd vdd {w=1u l=2u ng=1} "long channel sets the gap"
nmos MG1AC vss p1_gap1 vss vss {w=4.5u l=2u ng=1} "gate capacitance, high half of swing"
pmos MG1AK vdd p1_gap1 vdd vdd {w=4.5u l=2u ng=1} "gate capacitance, low half of swing"
nmos MG1BN p1_gap2 p1_gap1 vss vss {w=0.5u l=2u ng=1} "long channel sets the gap"
pmos MG1BP p1_gap2 p1_gap1 vdd vdd {w=1u l=2u ng=1} "long channel sets the gap"
nmos MG1BC vss p1_gap2 vss vss {w=4.5u l=2u ng=1} "gate capacitance, high half of swing"
pmos MG1BK vdd p1_gap2 vdd vdd {w=4.5u l=2u ng=1} "gate capacitance, low half of swing"
nmos MG1CN p1_gap3 p1_gap2 vss vss {w=1u l=0.45u ng=1} "squares up the slow edge"
pmos MG1CP p1_gap3 p1_gap2 vdd vdd {w=2u l=0.4u ng=1} "squares up the slow edge"
nmos MG1DN p1_late p1_gap3 vss vss {w=1u l=0.45u ng=1} "drives one NOR input"
pmos MG1DP p1_late p1_gap3 vdd vdd {w=2u l=0.4u ng=1} "drives one NOR input"

# GAP DELAY FROM P2D
nmos MG2AN p2_gap1 p2d vss vss {w=0.5u l=2u ng=1} "long channel sets the gap"
pmos MG2AP p2_gap1 p2d vdd vdd {w=1u l=2u ng=1} "long channel sets the gap"
nmos MG2AC vss p2_gap1 vss vss {w=4.5u l=2u ng=1} "gate capacitance, high half of swing"
pmos MG2AK vdd p2_gap1 vdd vdd {w=4.5u l=2u ng=1} "gate capacitance, low half of swing"
nmos MG2BN p2_gap2 p2_gap1 vss vss {w=0.5u l=2u ng=1} "long channel sets the gap"
pmos MG2BP p2_gap2 p2_gap1 vdd vdd {w=1u l=2u ng=1} "long channel sets the gap"
nmos MG2BC vss p2_gap2 vss vss {w=4.5u l=2u ng=1} "gate capacitance, high half of swing"
pmos MG2BK vdd p2_gap2 vdd vdd {w=4.5u l=2u ng=1} "gate capacitance, low half of swing"
nmos MG2CN p2_gap3 p2_gap2 vss vss {w=1u l=0.45u ng=1} "squares up the slow edge"
pmos MG2CP p2_gap3 p2_gap2 vdd vdd {w=2u l=0.4u ng=1} "squares up the slow edge"
nmos MG2DN p2_late p2_gap3 vss vss {w=1u l=0.45u ng=1} "drives one NOR input"
pmos MG2DP p2_late p2_gap3 vdd vdd {w=2u l=0.4u ng=1} "drives one NOR input"

# P2D AND DAC SELECT NANDS
# The p2d NAND has its second input tied high so that p2d, dp and dn see the same gate delay.
nmos MS0A p2d_stack p2d_int vss vss {w=2u l=0.45u ng=1} "series pull-down, doubled width"
nmos MS0B p2d_nand vdd p2d_stack vss {w=2u l=0.45u ng=1} "dummy input matches DAC NANDs"
pmos MS0C p2d_nand p2d_int vdd vdd {w=2u l=0.4u ng=1} "parallel pull-up"
pmos MS0D p2d_nand vdd vdd vdd {w=2u l=0.4u ng=1} "off, matches DAC NAND load"
nmos MSPA dp_stack p2d_int vss vss {w=2u l=0.45u ng=1} "series pull-down, doubled width"
nmos MSPB dp_nand bit dp_stack vss {w=2u l=0.45u ng=1} "series pull-down, doubled width"
pmos MSPC dp_nand p2d_int vdd vdd {w=2u l=0.4u ng=1} "parallel pull-up"
pmos MSPD dp_nand bit vdd vdd {w=2u l=0.4u ng=1} "parallel pull-up"
nmos MSNA dn_stack p2d_int vss vss {w=2u l=0.45u ng=1} "series pull-down, doubled width"
nmos MSNB dn_nand bit_inv dn_stack vss {w=2u l=0.45u ng=1} "series pull-down, doubled width"
pmos MSNC dn_nand p2d_int vdd vdd {w=2u l=0.4u ng=1} "parallel pull-up"
pmos MSND dn_nand bit_inv vdd vdd {w=2u l=0.4u ng=1} "parallel pull-up"

# CHOP DIVIDER MASTER, OPEN IN P2
# The divider has no reset. The qb pull-downs are wider in both latches so that the operating
# point lands in a stable state and never at the balanced point.
nmos MCMSA master_set_stack slave_q vss vss {w=1u l=0.45u ng=1} "series pull-down"
nmos MCMSB master_set p2_int master_set_stack vss {w=1u l=0.45u ng=1} "series pull-down"
pmos MCMSC master_set slave_q vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
pmos MCMSD master_set p2_int vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
nmos MCMRA master_reset_stack slave_qb vss vss {w=1u l=0.45u ng=1} "series pull-down"
nmos MCMRB master_reset p2_int master_reset_stack vss {w=1u l=0.45u ng=1} "series pull-down"
pmos MCMRC master_reset slave_qb vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
pmos MCMRD master_reset p2_int vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
nmos MCMQA master_q_stack master_set vss vss {w=1u l=0.45u ng=1} "series pull-down"
nmos MCMQB master_q master_qb master_q_stack vss {w=1u l=0.45u ng=1} "series pull-down"
pmos MCMQC master_q master_set vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
pmos MCMQD master_q master_qb vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
nmos MCMBA master_qb_stack master_reset vss vss {w=1.3u l=0.45u ng=1} "stronger, sets the start state"
nmos MCMBB master_qb master_q master_qb_stack vss {w=1.3u l=0.45u ng=1} "stronger, sets the start state"
pmos MCMBC master_qb master_reset vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
pmos MCMBD master_qb master_q vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"

# CHOP DIVIDER SLAVE WINDOW
# The slave is open only while p1 is low and p1d is still high. This window never overlaps p2,
# when the master is open, so skew between the phases cannot race through the divider.
nmos MCWA chop_open p1 vss vss {w=1u l=0.45u ng=1} "parallel pull-down"
nmos MCWB chop_open p1d_inv vss vss {w=1u l=0.45u ng=1} "parallel pull-down"
pmos MCWC chop_window p1 vdd vdd {w=4u l=0.4u ng=1} "series pull-up, doubled width"
pmos MCWD chop_open p1d_inv chop_window vdd {w=4u l=0.4u ng=1} "series pull-up, doubled width"

# CHOP DIVIDER SLAVE
nmos MCSSA slave_set_stack master_qb vss vss {w=1u l=0.45u ng=1} "series pull-down"
nmos MCSSB slave_set chop_open slave_set_stack vss {w=1u l=0.45u ng=1} "series pull-down"
pmos MCSSC slave_set master_qb vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
pmos MCSSD slave_set chop_open vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
nmos MCSRA slave_reset_stack master_q vss vss {w=1u l=0.45u ng=1} "series pull-down"
nmos MCSRB slave_reset chop_open slave_reset_stack vss {w=1u l=0.45u ng=1} "series pull-down"
pmos MCSRC slave_reset master_q vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
pmos MCSRD slave_reset chop_open vdd vdd {w=1u l=0.4u ng=1} "parallel pull-up"
nmos MCSQA slave_q_stack slave_set vss vss {w=2u l=0.45u ng=1} "drives ch driver pair"
nmos MCSQB slave_q slave_qb slave_q_stack vss {w=2u l=0.45u ng=1} "drives ch driver pair"
pmos MCSQC slave_q slave_set vdd vdd {w=2u l=0.4u ng=1} "drives ch driver pair"
pmos MCSQD slave_q slave_qb vdd vdd {w=2u l=0.4u ng=1} "drives ch driver pair"
nmos MCSBA slave_qb_stack slave_reset vss vss {w=2.6u l=0.45u ng=1} "stronger, sets the start state"
nmos MCSBB slave_qb slave_q slave_qb_stack vss {w=2.6u l=0.45u ng=1} "stronger, sets the start state"
pmos MCSBC slave_qb slave_reset vdd vdd {w=2u l=0.4u ng=1} "drives ch driver pair"
pmos MCSBD slave_qb slave_q vdd vdd {w=2u l=0.4u ng=1} "drives ch driver pair"

# P1 AND P1B DRIVERS
# Each complement is driven through an always-on transmission gate in place of the pre-driver,
# so a true output and its complement cross within 0.2 ns.
nmos MP1PN p1_pre p1_int vss vss {w=1u l=0.45u ng=1} "pre-driver, delay matches pass gate"
pmos MP1PP p1_pre p1_int vdd vdd {w=2u l=0.4u ng=1} "pre-driver, delay matches pass gate"
nmos MP1TN p1_pass vdd p1_int vss {w=0.5u l=0.45u ng=1} "always-on gate equals inverter delay"
pmos MP1TP p1_pass vss p1_int vdd {w=1u l=0.4u ng=1} "always-on gate equals inverter delay"
nmos MP1DN p1 p1_pre vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MP1DP p1 p1_pre vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"
nmos MP1EN p1b p1_pass vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MP1EP p1b p1_pass vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"

# P1D AND P1DB DRIVERS
nmos MQ1PN p1d_pre p1d_int vss vss {w=1u l=0.45u ng=1} "pre-driver, delay matches pass gate"
pmos MQ1PP p1d_pre p1d_int vdd vdd {w=2u l=0.4u ng=1} "pre-driver, delay matches pass gate"
nmos MQ1TN p1d_pass vdd p1d_int vss {w=0.5u l=0.45u ng=1} "always-on gate equals inverter delay"
pmos MQ1TP p1d_pass vss p1d_int vdd {w=1u l=0.4u ng=1} "always-on gate equals inverter delay"
nmos MQ1DN p1d p1d_pre vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MQ1DP p1d p1d_pre vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"
nmos MQ1EN p1db p1d_pass vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MQ1EP p1db p1d_pass vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"

# P2 AND P2B DRIVERS
nmos MP2PN p2_pre p2_int vss vss {w=1u l=0.45u ng=1} "pre-driver, delay matches pass gate"
pmos MP2PP p2_pre p2_int vdd vdd {w=2u l=0.4u ng=1} "pre-driver, delay matches pass gate"
nmos MP2TN p2_pass vdd p2_int vss {w=0.5u l=0.45u ng=1} "always-on gate equals inverter delay"
pmos MP2TP p2_pass vss p2_int vdd {w=1u l=0.4u ng=1} "always-on gate equals inverter delay"
nmos MP2DN p2 p2_pre vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MP2DP p2 p2_pre vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"
nmos MP2EN p2b p2_pass vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MP2EP p2b p2_pass vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"

# P2D AND P2DB DRIVERS
nmos MQ2PN p2d_pre p2d_nand vss vss {w=1u l=0.45u ng=1} "pre-driver, delay matches pass gate"
pmos MQ2PP p2d_pre p2d_nand vdd vdd {w=2u l=0.4u ng=1} "pre-driver, delay matches pass gate"
nmos MQ2TN p2d_pass vdd p2d_nand vss {w=0.5u l=0.45u ng=1} "always-on gate equals inverter delay"
pmos MQ2TP p2d_pass vss p2d_nand vdd {w=1u l=0.4u ng=1} "always-on gate equals inverter delay"
nmos MQ2DN p2db p2d_pre vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MQ2DP p2db p2d_pre vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"
nmos MQ2EN p2d p2d_pass vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MQ2EP p2d p2d_pass vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"

# DP AND DPB DRIVERS
nmos MDPPN dp_pre dp_nand vss vss {w=1u l=0.45u ng=1} "pre-driver, delay matches pass gate"
pmos MDPPP dp_pre dp_nand vdd vdd {w=2u l=0.4u ng=1} "pre-driver, delay matches pass gate"
nmos MDPTN dp_pass vdd dp_nand vss {w=0.5u l=0.45u ng=1} "always-on gate equals inverter delay"
pmos MDPTP dp_pass vss dp_nand vdd {w=1u l=0.4u ng=1} "always-on gate equals inverter delay"
nmos MDPDN dpb dp_pre vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MDPDP dpb dp_pre vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"
nmos MDPEN dp dp_pass vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MDPEP dp dp_pass vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"

# DN AND DNB DRIVERS
nmos MDNPN dn_pre dn_nand vss vss {w=1u l=0.45u ng=1} "pre-driver, delay matches pass gate"
pmos MDNPP dn_pre dn_nand vdd vdd {w=2u l=0.4u ng=1} "pre-driver, delay matches pass gate"
nmos MDNTN dn_pass vdd dn_nand vss {w=0.5u l=0.45u ng=1} "always-on gate equals inverter delay"
pmos MDNTP dn_pass vss dn_nand vdd {w=1u l=0.4u ng=1} "always-on gate equals inverter delay"
nmos MDNDN dnb dn_pre vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MDNDP dnb dn_pre vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"
nmos MDNEN dn dn_pass vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MDNEP dn dn_pass vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"

# CH AND CHB DRIVERS
nmos MCHPN ch_pre slave_q vss vss {w=1u l=0.45u ng=1} "pre-driver, delay matches pass gate"
pmos MCHPP ch_pre slave_q vdd vdd {w=2u l=0.4u ng=1} "pre-driver, delay matches pass gate"
nmos MCHTN ch_pass vdd slave_q vss {w=0.5u l=0.45u ng=1} "always-on gate equals inverter delay"
pmos MCHTP ch_pass vss slave_q vdd {w=1u l=0.4u ng=1} "always-on gate equals inverter delay"
nmos MCHDN chb ch_pre vss vss {w=4u l=0.45u ng=2} "0.3 pF with margin at slow"
pmos MCHDP chb ch_pre vdd vdd {w=8u l=0.4u ng=2} "0.3 pF with margin at slow"
nmos MCHEN ch ch_pass vss vss {w=4u l=0.45u ng=2} "0.3 pF with margin at slow"
pmos MCHEP ch ch_pass vdd vdd {w=8u l=0.4u ng=2} "0.3 pF with margin at slow"

# COMPARATOR CLOCK DRIVER
nmos MCKPN cmp_pre p1_int vss vss {w=1u l=0.45u ng=1} "pre-driver, same as p1 path"
pmos MCKPP cmp_pre p1_int vdd vdd {w=2u l=0.4u ng=1} "pre-driver, same as p1 path"
nmos MCKDN cmp cmp_pre vss vss {w=4u l=0.45u ng=2} "0.5 pF in under 2 ns"
pmos MCKDP cmp cmp_pre vdd vdd {w=8u l=0.4u ng=2} "0.5 pF in under 2 ns"

# OUTPUT WIRE LOADS
cpara CW1 p1 vss 20f "estimated wire load"
cpara CW2 p1b vss 20f "estimated wire load"
cpara CW3 p1d vss 20f "estimated wire load"
cpara CW4 p1db vss 20f "estimated wire load"
cpara CW5 p2 vss 20f "estimated wire load"
cpara CW6 p2b vss 20f "estimated wire load"
cpara CW7 p2d vss 20f "estimated wire load"
cpara CW8 p2db vss 20f "estimated wire load"
cpara CW9 dp vss 20f "estimated wire load"
cpara CW10 dpb vss 20f "estimated wire load"
cpara CW11 dn vss 20f "estimated wire load"
cpara CW12 dnb vss 20f "estimated wire load"
cpara CW13 ch vss 20f "estimated wire load"
cpara CW14 chb vss 20f "estimated wire load"
cpara CW15 cmp vss 20f "estimated wire load"
