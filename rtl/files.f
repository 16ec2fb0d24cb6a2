rtl/rx_pkg.sv
rtl/rx_logic.sv
