* Model header with no device models, a test case for a failing sweep deck
.param unused_parameter = 1
