* counter inputs
xload_a load_a ring_a dvdd 0 sg13g2_inv_1
xload_b load_b ring_b dvdd 0 sg13g2_inv_1
xload_c load_c clk_ref dvdd 0 sg13g2_inv_1
xload_e load_e en_n dvdd 0 sg13g2_inv_1
