write 3 1000
