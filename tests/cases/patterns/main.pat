# The pulse latch may start set at power-up, so two idle cycles come first.
idle
idle

# WRITE EVERY WORD
write 0 000
write 1 fff
write 2 555
write 3 aaa
write 4 333
write 5 ccc
write 6 0f0
write 7 f0f
write 8 00f
write 9 ff0
write 10 3c3
write 11 c3c
write 12 123
write 13 edc
write 14 6a9
write 15 956

# READ THEM BACK
read 0
read 1
read 2
read 3
read 4
read 5
read 6
read 7
read 8
read 9
read 10
read 11
read 12
read 13
read 14
read 15

# WRITE AGAINST Q (DR-1)
# Q holds fff through a write of 000 to another word, then reads it.
read 1
write 2 000
read 2

# WRITE THEN READ ONE WORD
write 5 a5a
read 5
