# a record whose sigma is zero
split_mv 150.0
split_where tt
mean_mv 1.0
sigma_mv 0
samples 40
