"""Benches of the TSPC divider"""
