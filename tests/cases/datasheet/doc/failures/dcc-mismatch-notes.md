# not an attempt
