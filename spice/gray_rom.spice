.subckt gray_rom wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 clk_late
+ g4 g3 g2 g1 g0 vdd vss

* BIT CELLS
xbit1_0 wl1 bl0 vss rom_bit
xbit2_1 wl2 bl1 vss rom_bit
xbit2_0 wl2 bl0 vss rom_bit
xbit3_1 wl3 bl1 vss rom_bit
xbit4_2 wl4 bl2 vss rom_bit
xbit4_1 wl4 bl1 vss rom_bit
xbit5_2 wl5 bl2 vss rom_bit
xbit5_1 wl5 bl1 vss rom_bit
xbit5_0 wl5 bl0 vss rom_bit
xbit6_2 wl6 bl2 vss rom_bit
xbit6_0 wl6 bl0 vss rom_bit
xbit7_2 wl7 bl2 vss rom_bit
xbit8_3 wl8 bl3 vss rom_bit
xbit8_2 wl8 bl2 vss rom_bit
xbit9_3 wl9 bl3 vss rom_bit
xbit9_2 wl9 bl2 vss rom_bit
xbit9_0 wl9 bl0 vss rom_bit
xbit10_3 wl10 bl3 vss rom_bit
xbit10_2 wl10 bl2 vss rom_bit
xbit10_1 wl10 bl1 vss rom_bit
xbit10_0 wl10 bl0 vss rom_bit
xbit11_3 wl11 bl3 vss rom_bit
xbit11_2 wl11 bl2 vss rom_bit
xbit11_1 wl11 bl1 vss rom_bit
xbit12_3 wl12 bl3 vss rom_bit
xbit12_1 wl12 bl1 vss rom_bit
xbit13_3 wl13 bl3 vss rom_bit
xbit13_1 wl13 bl1 vss rom_bit
xbit13_0 wl13 bl0 vss rom_bit
xbit14_3 wl14 bl3 vss rom_bit
xbit14_0 wl14 bl0 vss rom_bit
xbit15_3 wl15 bl3 vss rom_bit
xbit16_4 wl16 bl4 vss rom_bit
xbit16_3 wl16 bl3 vss rom_bit
xbit17_4 wl17 bl4 vss rom_bit
xbit17_3 wl17 bl3 vss rom_bit
xbit17_0 wl17 bl0 vss rom_bit
xbit18_4 wl18 bl4 vss rom_bit
xbit18_3 wl18 bl3 vss rom_bit
xbit18_1 wl18 bl1 vss rom_bit
xbit18_0 wl18 bl0 vss rom_bit
xbit19_4 wl19 bl4 vss rom_bit
xbit19_3 wl19 bl3 vss rom_bit
xbit19_1 wl19 bl1 vss rom_bit
xbit20_4 wl20 bl4 vss rom_bit
xbit20_3 wl20 bl3 vss rom_bit
xbit20_2 wl20 bl2 vss rom_bit
xbit20_1 wl20 bl1 vss rom_bit
xbit21_4 wl21 bl4 vss rom_bit
xbit21_3 wl21 bl3 vss rom_bit
xbit21_2 wl21 bl2 vss rom_bit
xbit21_1 wl21 bl1 vss rom_bit
xbit21_0 wl21 bl0 vss rom_bit
xbit22_4 wl22 bl4 vss rom_bit
xbit22_3 wl22 bl3 vss rom_bit
xbit22_2 wl22 bl2 vss rom_bit
xbit22_0 wl22 bl0 vss rom_bit
xbit23_4 wl23 bl4 vss rom_bit
xbit23_3 wl23 bl3 vss rom_bit
xbit23_2 wl23 bl2 vss rom_bit
xbit24_4 wl24 bl4 vss rom_bit
xbit24_2 wl24 bl2 vss rom_bit
xbit25_4 wl25 bl4 vss rom_bit
xbit25_2 wl25 bl2 vss rom_bit
xbit25_0 wl25 bl0 vss rom_bit
xbit26_4 wl26 bl4 vss rom_bit
xbit26_2 wl26 bl2 vss rom_bit
xbit26_1 wl26 bl1 vss rom_bit
xbit26_0 wl26 bl0 vss rom_bit
xbit27_4 wl27 bl4 vss rom_bit
xbit27_2 wl27 bl2 vss rom_bit
xbit27_1 wl27 bl1 vss rom_bit
xbit28_4 wl28 bl4 vss rom_bit
xbit28_1 wl28 bl1 vss rom_bit
xbit29_4 wl29 bl4 vss rom_bit
xbit29_1 wl29 bl1 vss rom_bit
xbit29_0 wl29 bl0 vss rom_bit
xbit30_4 wl30 bl4 vss rom_bit
xbit30_0 wl30 bl0 vss rom_bit
xbit31_4 wl31 bl4 vss rom_bit

* SENSE
xsense4 bl4 clk_late g4 vdd vss rom_sense
xsense3 bl3 clk_late g3 vdd vss rom_sense
xsense2 bl2 clk_late g2 vdd vss rom_sense
xsense1 bl1 clk_late g1 vdd vss rom_sense
xsense0 bl0 clk_late g0 vdd vss rom_sense

* BIT LINES
cwire_bl4 bl4 vss 25f
cwire_bl3 bl3 vss 25f
cwire_bl2 bl2 vss 25f
cwire_bl1 bl1 vss 25f
cwire_bl0 bl0 vss 25f
cwire_clk_late clk_late vss 10f
.ends
