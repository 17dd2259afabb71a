"""MCR sizing for pyrstag."""
