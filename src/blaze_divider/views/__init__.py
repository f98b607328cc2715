"""Cell views"""
