"""Phase-slip bench"""
