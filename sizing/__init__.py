"""Sizing of the kedgesense three-stage nested-Miller OTA.

The procedure follows "A Design Procedure for CMOS Three-Stage NMC Amplifiers"
(IEICE Trans. Fundamentals, 2011): nmc builds the loop, settle searches the
normalized pole-zero placement, size turns it into gm, C, I and W/L through the
gm/ID tables that gmid sweeps in ngspice.
"""
