idle
write 16 fff
