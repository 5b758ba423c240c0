# dcc: attempt 2 (typed-in test case)
