# the logic clock's generated clock is defined on this buffer, so no repair may remove it
set_dont_touch [get_cells logic_clock_root.buffer]
