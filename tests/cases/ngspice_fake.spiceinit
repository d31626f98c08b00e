* Stand-in for the kit's .spiceinit
