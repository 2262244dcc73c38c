# the comparator loop and the controls that leave through the clock pin's own net on one edge,
# beside the clock
set_io_pin_constraint -group -order -region left:* -pin_names {ccmp_p ccmp_n cclk range_hiz track clk rechg clk_cmp cmp_p cmp_n}
