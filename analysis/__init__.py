# ==============================================================================
# __init__.py : figures from ngspice waveforms
# ==============================================================================
"""Measurements that the benches run on waveforms written by ngspice's wrdata.

Each module is also a command (python3 -m analysis.tone, and so on) that
prints its figures as "name = number" lines.
"""
