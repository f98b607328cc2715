"""Hardening-step study"""
