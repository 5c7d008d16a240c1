"""Katis: Kit-Aware Transconductance and IIP3 Sizer for IHP SG13G2."""

KIT = "ihp-sg13g2"
