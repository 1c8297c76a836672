# two bits and four words, for the measurement tests
idle
write 1 2
read 1
write 0 1
read 0
