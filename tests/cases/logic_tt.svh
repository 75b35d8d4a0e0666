// Typed in from the schematic: dco bench at commit 4e8d380, tdc bench at commit 6c0c254 (README results table).
task automatic corner_tt();
    model.f_all0      = 4.367e9;
    model.coarse_step = 15.20e6;
    model.fine_lsb    = 0.614e6;
    model.tdc_step    = 11.08;
endtask
