cell = "broken"
short = "broken
kind = [
