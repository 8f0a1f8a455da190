# Column measurement tools
