import sys

print("dnl_max_lsb = 0.3")
