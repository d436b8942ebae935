"""Logic tests and harnesses"""
