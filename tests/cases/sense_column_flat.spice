* flattened column with the extractor's cell storage node names
.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data sa_out sa_outb vdd vss
C0 xcell0_q vss 1e-15
C1 xcell0_qb vss 1e-15
C2 xcell1_q vss 1e-15
C3 xcell1_qb vss 1e-15
C4 xcell2_q vss 1e-15
C5 xcell2_qb vss 1e-15
C6 xcell3_q vss 1e-15
C7 xcell3_qb vss 1e-15
C8 xcell4_q vss 1e-15
C9 xcell4_qb vss 1e-15
C10 xcell5_q vss 1e-15
C11 xcell5_qb vss 1e-15
C12 xcell6_q vss 1e-15
C13 xcell6_qb vss 1e-15
C14 xcell7_q vss 1e-15
C15 xcell7_qb vss 1e-15
C16 xcell8_q vss 1e-15
C17 xcell8_qb vss 1e-15
C18 xcell9_q vss 1e-15
C19 xcell9_qb vss 1e-15
C20 xcell10_q vss 1e-15
C21 xcell10_qb vss 1e-15
C22 xcell11_q vss 1e-15
C23 xcell11_qb vss 1e-15
C24 xcell12_q vss 1e-15
C25 xcell12_qb vss 1e-15
C26 xcell13_q vss 1e-15
C27 xcell13_qb vss 1e-15
C28 xcell14_q vss 1e-15
C29 xcell14_qb vss 1e-15
C30 xcell15_q vss 1e-15
C31 xcell15_qb vss 1e-15
.ends
