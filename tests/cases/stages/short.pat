# One write and one read, each with an idle cycle after it
idle
idle
write 0 a5c
idle
read 0
