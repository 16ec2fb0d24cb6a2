rtl/rx_pkg.sv
rtl/rx_reset_sync.sv
rtl/rx_deser.sv
rtl/prbs_gen.sv
rtl/prbs_check.sv
rtl/mm_detector.sv
rtl/edge_detector.sv
rtl/dlev_loop.sv
rtl/cdr_loop.sv
rtl/cdr_lock.sv
rtl/pi_encoder.sv
rtl/rx_sequencer.sv
rtl/eye_scan.sv
rtl/rx_regs.sv
rtl/rx_logic.sv
