# a record with a stray word
split_mv 150.0 split_where tt mean_mv
