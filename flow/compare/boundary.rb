# The cell boundary of a cell in a GDS, for the comparison check (make
# compare-check): the bounding box of its areaid.standardc shapes (layer
# 81/4), which the kit's hd and hs cells and imsac's cells all draw over
# the whole cell. KLayout batch: klayout -b -r flow/compare/boundary.rb
#   -rd gds=FILE -rd cell=NAME
# prints "boundary NAME WIDTH HEIGHT" in um, or "FAIL ..." and exits 1.
layout = RBA::Layout.new
begin
  layout.read($gds)
rescue => error
  puts "FAIL compare-check boundary #{$cell}: cannot read #{$gds}: #{error}"
  exit 1
end
cell = layout.cell($cell)
if cell.nil?
  puts "FAIL compare-check boundary #{$cell}: #{$gds} holds no cell #{$cell}"
  exit 1
end
layer = layout.find_layer(81, 4)
box = layer.nil? ? RBA::Box.new : cell.bbox_per_layer(layer)
if box.empty?
  puts "FAIL compare-check boundary #{$cell}: no areaid.standardc (81/4) shape in #{$gds}"
  exit 1
end
printf("boundary %s %.4f %.4f\n", $cell, box.width * layout.dbu, box.height * layout.dbu)
