idle
erase 3
