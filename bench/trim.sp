* detector trim used by the benches that do not search for it
.param trim_code = 7
.param trim_b3 = {floor(trim_code/8)}
.param trim_b2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b0 = {trim_code - 2*floor(trim_code/2)}
