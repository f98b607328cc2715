"""Critical charge of storage nodes"""
