//! Result cache keyed by deck

use anyhow::{bail, Context, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

/// The cache folder: $TAILDELAY_CACHE, else build/cache
pub fn folder() -> PathBuf {
    std::env::var_os("TAILDELAY_CACHE")
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("build/cache"))
}

/// Every file that a `.lib FILE SECTION` line loads, following .include and .lib
pub fn model_files(library: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let mut found = BTreeSet::new();
    walk(library, Some(section), &mut found)?;
    Ok(found.into_iter().collect())
}

fn walk(path: &Path, section: Option<&str>, found: &mut BTreeSet<PathBuf>) -> Result<()> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading model file {}", path.display()))?;
    found.insert(path.to_path_buf());
    let base = path.parent().unwrap_or(Path::new("."));
    let mut inside = section.is_none();
    let mut seen_section = section.is_none();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first = first.to_ascii_lowercase();

        // track the wanted section
        if let Some(wanted) = section {
            if first == ".lib" && words.len() == 2 && words[1].eq_ignore_ascii_case(wanted) {
                inside = true;
                seen_section = true;
                continue;
            }
            if first == ".endl" && inside {
                inside = false;
                continue;
            }
        }
        if !inside {
            continue;
        }

        // follow includes and library calls
        if first == ".include" || first == ".inc" {
            let target = words.get(1).with_context(|| format!("{}: .include without a file", path.display()))?;
            walk(&base.join(target.trim_matches('"')), None, found)?;
        } else if first == ".lib" && words.len() == 3 {
            let target = base.join(words[1].trim_matches('"'));
            walk(&target, Some(words[2]), found)?;
        }
    }
    if !seen_section {
        bail!("{} has no section {}", path.display(), section.unwrap_or(""));
    }
    Ok(())
}

/// SHA-256 over the rendered deck, the ngspice version line and the model files' contents
pub fn key(deck: &str, version: &str, models: &[PathBuf]) -> Result<String> {
    let mut hash = Sha256::new();
    hash.update(b"deck\0");
    hash.update(deck.as_bytes());
    hash.update(b"\0version\0");
    hash.update(version.as_bytes());
    for path in models {
        let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
        hash.update(b"\0model\0");
        hash.update(path.to_string_lossy().as_bytes());
        hash.update(b"\0");
        hash.update(&bytes);
    }
    Ok(hex(&hash.finalize()))
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{:02x}", byte)).collect()
}

/// Write through a temporary name and rename, so a reader never sees half a file. The temporary name is
/// unique to each call, since threads of one process may write the same file at once (the first decks of a
/// cell, run in parallel, each copy its netlist).
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    static WRITES: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    let call = WRITES.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let temporary = path.with_extension(format!("tmp{}-{}", std::process::id(), call));
    std::fs::write(&temporary, bytes).with_context(|| format!("writing {}", temporary.display()))?;
    std::fs::rename(&temporary, path).with_context(|| format!("renaming to {}", path.display()))?;
    Ok(())
}

/// Frame a payload with a magic line and its own BLAKE3 digest, so that damage is found on reading
pub fn frame(magic: &str, payload: &[u8]) -> Vec<u8> {
    let digest = blake3::hash(payload);
    let mut bytes = format!("{} {}\n{}\n{}\n", magic, BLAKE3, payload.len(), digest.to_hex()).into_bytes();
    bytes.extend_from_slice(payload);
    bytes
}

/// Second word of the magic line of a BLAKE3 frame. A magic line of one word names a SHA-256 frame.
const BLAKE3: &str = "blake3";

/// Check and strip the frame; any mismatch is an error, never a cache miss. Frames written before BLAKE3 carry
/// SHA-256 and are still read, so that a cache folder keeps its entries.
pub fn unframe<'a>(magic: &str, bytes: &'a [u8], path: &Path) -> Result<&'a [u8]> {
    let mut lines = bytes.splitn(4, |&byte| byte == b'\n');
    let found = lines.next().unwrap_or_default();
    let fast = if found == format!("{} {}", magic, BLAKE3).as_bytes() {
        true
    } else if found == magic.as_bytes() {
        false
    } else {
        bail!("cache file {} does not start with {}", path.display(), magic);
    };
    let length: usize = std::str::from_utf8(lines.next().unwrap_or_default())
        .ok()
        .and_then(|text| text.parse().ok())
        .with_context(|| format!("cache file {} has no length line", path.display()))?;
    let digest = lines.next().unwrap_or_default().to_vec();
    let payload = lines.next().unwrap_or_default();
    if payload.len() != length {
        bail!("cache file {} holds {} bytes of {}", path.display(), payload.len(), length);
    }
    let actual = if fast { blake3::hash(payload).to_hex().to_string() } else { hex(&Sha256::digest(payload)) };
    if actual.as_bytes() != digest.as_slice() {
        bail!("cache file {} fails its checksum", path.display());
    }
    Ok(payload)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn threads_writing_one_file_at_once_all_succeed() {
        let folder = std::env::temp_dir().join(format!("taildelay-atomic-{}", std::process::id()));
        let path = folder.join("same.txt");
        let text = "x".repeat(1 << 20);
        println!("16 threads write the same 1 MB file 8 times each");
        std::thread::scope(|scope| {
            for _ in 0..16 {
                scope.spawn(|| {
                    for _ in 0..8 {
                        write_atomic(&path, text.as_bytes()).unwrap();
                    }
                });
            }
        });
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text);
        let left = std::fs::read_dir(&folder).unwrap().count();
        std::fs::remove_dir_all(&folder).ok();
        assert_eq!(left, 1, "no temporary file is left behind");
    }

    /// A SHA-256 frame as written before BLAKE3
    fn sha256_frame(magic: &str, payload: &[u8]) -> Vec<u8> {
        let mut bytes = format!("{}\n{}\n{}\n", magic, payload.len(), hex(&Sha256::digest(payload))).into_bytes();
        bytes.extend_from_slice(payload);
        bytes
    }

    #[test]
    fn frame_round_trip_and_damage() {
        let path = Path::new("test.bin");
        let payload: Vec<u8> = (0..100_000u32).flat_map(|value| value.to_le_bytes()).collect();
        for (kind, framed) in [("blake3", frame("TEST1", &payload)), ("sha256", sha256_frame("TEST1", &payload))] {
            println!("{} frame of {} bytes: round trip, flipped bytes, truncations, wrong magic", kind, framed.len());
            assert_eq!(unframe("TEST1", &framed, path).unwrap(), payload.as_slice());

            // flip one bit in the header and in the payload
            let header = framed.len() - payload.len();
            for at in [0, header - 2, header, header + payload.len() / 2, framed.len() - 1] {
                let mut damaged = framed.clone();
                damaged[at] ^= 1;
                assert!(unframe("TEST1", &damaged, path).is_err(), "{} frame with byte {} flipped", kind, at);
            }

            // cut the file short, down to nothing
            for keep in [framed.len() - 1, framed.len() - 2, header + 1, header, header - 1, 0] {
                assert!(unframe("TEST1", &framed[..keep], path).is_err(), "{} frame cut to {} bytes", kind, keep);
            }
            assert!(unframe("TEST2", &framed, path).is_err());
        }
        assert!(frame("TEST1", b"x").starts_with(b"TEST1 blake3\n"));

        // refuse a digest of the other kind than the magic line names
        let blake3_header = frame("TEST1", &payload);
        let sha256_header = sha256_frame("TEST1", &payload);
        let mut swapped = b"TEST1 blake3\n".to_vec();
        swapped.extend_from_slice(&sha256_header[b"TEST1\n".len()..]);
        assert!(unframe("TEST1", &swapped, path).is_err());
        let mut swapped = b"TEST1\n".to_vec();
        swapped.extend_from_slice(&blake3_header[b"TEST1 blake3\n".len()..]);
        assert!(unframe("TEST1", &swapped, path).is_err());
        assert!(unframe("TEST1", b"", path).is_err());
    }

    #[test]
    fn kit_section_lists_model_files() {
        let Ok(library) = crate::spice::runner::model_library() else {
            panic!("the kit's model library is needed for this test");
        };
        let files = model_files(&library, "tt").unwrap();
        println!("section tt loads {} files", files.len());
        assert!(files.iter().any(|path| path.ends_with("continuous/models_fet.spice")));
        assert!(files.iter().any(|path| path.to_string_lossy().contains("special_nfet_01v8__tt")));
        assert!(model_files(&library, "nokit").is_err());
    }

    #[test]
    fn key_changes_with_deck() {
        let one = key("deck a", "ngspice-45", &[]).unwrap();
        let two = key("deck b", "ngspice-45", &[]).unwrap();
        let three = key("deck a", "ngspice-46", &[]).unwrap();
        assert_ne!(one, two);
        assert_ne!(one, three);
        assert_eq!(one.len(), 64);
    }
}
