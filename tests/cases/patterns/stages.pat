# Accesses with an idle cycle after each, so that a pulse that runs late
# cannot take the next access's edge. The bits of the two words all differ.
idle
idle
write 3 a5c
idle
write 12 5a3
idle
read 3
idle
read 12
