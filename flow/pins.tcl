# the comparator loop on one edge, beside the clock
set_io_pin_constraint -group -order -region left:* -pin_names {ccmp_p ccmp_n cclk clk clk_cmp cmp_p cmp_n}
