# A generator that never finishes.
while True:
    pass
