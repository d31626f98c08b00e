"""Device sizes: the first-cut file, and later the sizing script."""
