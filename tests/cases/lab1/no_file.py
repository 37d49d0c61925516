# A generator that runs but writes nothing.
print("done!")
