* JUNCTION GEOMETRY
* The kit's cards set cfs = cfd = 0, so each device gives its source and drain diffusion as
* area and perimeter or its drains carry the gate overlap alone. The kit's cell netlists give
* 27 nm of width a fin and 54 nm from gate to gate, so with 20 nm gates each diffusion is
* 34 nm long. The perimeter leaves out the edge under the gate.
.param fin_pitch=27n diffusion_length=34n
.func jarea(fins) {fins*fin_pitch*diffusion_length}
.func jperim(fins) {fins*fin_pitch + 2*diffusion_length}
