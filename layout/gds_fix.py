"""Add the marker layers that Magic leaves out of IHP SG13G2 poly resistors (signoff help drawn):
rhigh gets nSD (7/0) and EXTBlock (111/0), rppd gets EXTBlock, each as the kit's KLayout PCell
draws them: nSD over the resistor's pSD, EXTBlock over its pSD and SalBlock.
Usage: python gds_fix.py IN.gds OUT.gds"""
import sys
import klayout.db as db

PSD, NSD, SALBLOCK, EXTBLOCK = (14, 0), (7, 0), (28, 0), (111, 0)

ly = db.Layout()
ly.read(sys.argv[1])
li = {k: ly.layer(*k) for k in (PSD, NSD, SALBLOCK, EXTBLOCK)}
for cell in ly.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    psd = db.Region(cell.shapes(li[PSD]))
    ext = (psd + db.Region(cell.shapes(li[SALBLOCK]))).merged()
    cell.shapes(li[EXTBLOCK]).insert(ext)
    if kind == "rhigh":
        cell.shapes(li[NSD]).insert(psd.merged())
ly.write(sys.argv[2])
