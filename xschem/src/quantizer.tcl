ports {vdd io} {vss io} {inp in} {inn in} {cmp in} {bit out}

# TAIL AND INPUT PAIR
nmos MT tail cmp vss vss {w=4u l=0.45u ng=2} "fast turn-on at the cmp edge"
nmos MIA drain_a inp tail vss {w=2u l=0.45u ng=1} "small to limit kickback"
nmos MIB drain_b inn tail vss {w=2u l=0.45u ng=1} "small to limit kickback"

# REGENERATIVE LATCH
nmos MNA latch_a latch_b drain_a vss {w=2u l=0.45u ng=1} "regeneration gm over node load"
nmos MNB latch_b latch_a drain_b vss {w=2u l=0.45u ng=1} "regeneration gm over node load"
pmos MPA latch_a latch_b vdd vdd {w=2u l=0.4u ng=1} "holds the high side"
pmos MPB latch_b latch_a vdd vdd {w=2u l=0.4u ng=1} "holds the high side"

# PRECHARGE
pmos MRA latch_a cmp vdd vdd {w=1u l=0.4u ng=1} "precharge, not speed critical"
pmos MRB latch_b cmp vdd vdd {w=1u l=0.4u ng=1} "precharge, not speed critical"
pmos MRC drain_a cmp vdd vdd {w=1u l=0.4u ng=1} "clears memory on the drain nodes"
pmos MRD drain_b cmp vdd vdd {w=1u l=0.4u ng=1} "clears memory on the drain nodes"

# LATCH OUTPUT INVERTERS
nmos MSA set latch_a vss vss {w=0.5u l=0.45u ng=1} "light, equal load on both sides"
pmos MSB set latch_a vdd vdd {w=1u l=0.4u ng=1} "light, equal load on both sides"
nmos MSC reset latch_b vss vss {w=0.5u l=0.45u ng=1} "light, equal load on both sides"
pmos MSD reset latch_b vdd vdd {w=1u l=0.4u ng=1} "light, equal load on both sides"

# NOR SR LATCH
nmos MLA q reset vss vss {w=1u l=0.45u ng=1} "parallel pull-down"
nmos MLB q q_inv vss vss {w=1u l=0.45u ng=1} "parallel pull-down"
pmos MLC q_stack q_inv vdd vdd {w=2u l=0.4u ng=1} "series pull-up, doubled width"
pmos MLD q reset q_stack vdd {w=2u l=0.4u ng=1} "series pull-up, doubled width"
nmos MLE q_inv set vss vss {w=1u l=0.45u ng=1} "parallel pull-down"
nmos MLF q_inv q vss vss {w=1u l=0.45u ng=1} "parallel pull-down"
pmos MLG q_inv_stack q vdd vdd {w=2u l=0.4u ng=1} "series pull-up, doubled width"
pmos MLH q_inv set q_inv_stack vdd {w=2u l=0.4u ng=1} "series pull-up, doubled width"

# OUTPUT BUFFER
nmos MBA bit_pre q vss vss {w=1u l=0.45u ng=1} "pre-driver, light latch load"
pmos MBB bit_pre q vdd vdd {w=2u l=0.4u ng=1} "pre-driver, light latch load"
nmos MBC bit bit_pre vss vss {w=4u l=0.45u ng=2} "1 pF off chip within 5 ns"
pmos MBD bit bit_pre vdd vdd {w=8u l=0.4u ng=2} "1 pF off chip within 5 ns"
cpara CW1 bit vss 30f "estimated wire load"
