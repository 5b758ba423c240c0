# dcc: attempt 3 (typed-in test case)
