rodeye-pair whole-circuit trim under trim_ctrl at 1 nA uniform light

.include include/supply.inc
.include include/dut.inc
.include include/trim_logic.inc
.include include/trim_run.inc
.end
