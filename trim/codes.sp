* Placeholder trim table (code 3 at every corner) until the code sweep chooses the codes.
.param trim_c0 = 3
.param trim_c1 = 3
.param trim_c2 = 3
.param trim_c3 = 3
.param trim_c4 = 3
.param trim_code = {corner_index == 0 ? trim_c0 : corner_index == 1 ? trim_c1 : corner_index == 2 ? trim_c2 : corner_index == 3 ? trim_c3 : trim_c4}
.param trim_b0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_b1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_b2 = {floor(trim_code / 4)}
