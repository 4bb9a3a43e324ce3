BLOCKS := amp
