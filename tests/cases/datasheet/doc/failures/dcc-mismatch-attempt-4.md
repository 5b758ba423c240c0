# dcc: attempt 4 (typed-in test case)
