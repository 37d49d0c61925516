def inv_x1(:
    return 42
