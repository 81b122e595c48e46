"""Esmaj radiation-hardened cells for IHP SG13G2"""
