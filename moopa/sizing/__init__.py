"""gm/ID tables and the sizing of amp_classab."""
