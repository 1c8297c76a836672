idle
write 3
read 3
