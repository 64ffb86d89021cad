"""gm/ID sizing of the ring's delay cell"""
