kit = [0.1, 0.6, 2.5]
