* Trim code on the code pins, read after done
meas tran b4 find v(code4) at=7.9m
meas tran b3 find v(code3) at=7.9m
meas tran b2 find v(code2) at=7.9m
meas tran b1 find v(code1) at=7.9m
meas tran b0 find v(code0) at=7.9m
let code = 16 * (b4 gt 0.6) + 8 * (b3 gt 0.6) + 4 * (b2 gt 0.6) + 2 * (b1 gt 0.6) + (b0 gt 0.6)
echo "code = $&code"
