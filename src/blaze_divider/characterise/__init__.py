"""Characterisation of the bd33 cells"""
