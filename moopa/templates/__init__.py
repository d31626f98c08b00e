"""Jinja2 templates of the amplifier and of each primitive's test cell."""
