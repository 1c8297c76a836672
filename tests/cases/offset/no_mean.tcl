# a record without its mean
split_mv 150.0
split_where tt
sigma_mv 15.0
samples 40
